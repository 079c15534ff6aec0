# ==============================================================================
# harness.py  DC decks, trim search and drift sweep
# ==============================================================================

import dataclasses
import os
import re
from pathlib import Path

import numpy as np

from . import measure, ngspice

TRIM_SUPPLY_V = 1.2
TRIM_TEMP_C   = 27.0
TARGET_V      = 0.6
MIDDLE_CODE   = 16
TRIM_BITS     = 5

SWEEP_START_C = -40
SWEEP_STOP_C  = 85
SWEEP_STEP_C  = 5

# Two solutions of one point, in one run or in two runs of one sample, differ
# by Newton's last correction only, far below one trim step (3 mV).
SAME_POINT_V  = 20e-6

TIMEOUT_S     = 900

TOP_CELL      = "cells/semper_bias.sp"
HARNESS       = "benches/dut_dc.inc"
NODESET       = "benches/nodeset.inc"
STDCELLS      = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRIVER        = "sg13g2_inv_1"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Setup:
    root: Path
    header: Path
    netlist: Path
    folder: Path


def _required(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def _existing(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise BenchError(f"{what} {path} does not exist")
    return path


def setup_from_environment():
    root = Path.cwd().resolve()
    for part in (TOP_CELL, HARNESS, NODESET):
        _existing(root / part, "the project file")
    folder = Path(_required("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(root, _existing(_required("SIGNOFF_HEADER"), "the header"),
                 _existing(_required("SIGNOFF_NETLIST"), "the netlist"), folder)


def corner_vdd():
    word = _required("SIGNOFF_VDD")
    try:
        volts = float(word)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {word!r} is not a number") from None
    if not 0.5 < volts < 2.0:
        raise BenchError(f"SIGNOFF_VDD = {volts:g} V is no supply of this macro")
    return volts


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _defines(text, cell):
    return re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s", text) is not None


def driver_cells(setup):
    # The netlist already holds the kit cells that its own cells use, and a
    # second definition of one of them is to be avoided, so only a missing
    # driver is copied from the kit.
    for path in (setup.netlist, setup.root / TOP_CELL):
        if _defines(path.read_text(errors="replace"), DRIVER):
            return []
    kit = Path(_required("PDK_ROOT"), STDCELLS)
    found = re.search(rf"(?ims)^\.subckt\s+{DRIVER}\s.*?^\.ends\b", _existing(kit, "the kit's cell netlist").read_text())
    if not found:
        raise BenchError(f"{kit} holds no .subckt {DRIVER}")
    copy = setup.folder / "driver_cells.spice"
    copy.write_text(found[0] + "\n")
    return [f'.include "{copy}"']


def circuit(setup, title, supply):
    return [f"* {title}",
             f'.include "{setup.header}"',
             f'.include "{setup.netlist}"',
             *driver_cells(setup),
             f'.include "{setup.root / TOP_CELL}"',
             "",
             f".param supply={supply:.6g}",
             f".temp {TRIM_TEMP_C:g}",
             f'.include "{setup.root / HARNESS}"',
             f'.include "{setup.root / NODESET}"',
             ""]


def code_levels(code, supply):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise BenchError(f"code {code} is out of range")
    # Inverter inputs: a bit at 1 needs its driver input low.
    return {bit: 0.0 if code >> bit & 1 else supply for bit in range(TRIM_BITS)}


def _temperatures(text, runs):
    found = [float(word) for word in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if len(found) != runs:
        raise BenchError(f"ngspice ran {len(found)} analyses, not {runs}")
    if any(abs(temp - TRIM_TEMP_C) > 1e-9 for temp in found):
        raise BenchError(f"an analysis ran at {sorted(set(found))} C, not {TRIM_TEMP_C:g} C")


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class TrimSearch:
    vrefs: dict
    code: int


def trim_search(setup):
    supply = TRIM_SUPPLY_V
    lines = circuit(setup, "semper_bias trim search", supply)

    # One ngspice run steps through every code by alter, so the circuit is
    # read and its mismatch drawn once.
    lines += [".control",
              "let code = 0",
              f"while code < {2 ** TRIM_BITS}",
              "  let rest = code"]
    for bit in reversed(range(TRIM_BITS)):
        lines += [f"  let bit = rest ge {2 ** bit}",
                  "  if bit",
                  f"    alter vtrim{bit} dc = 0",
                  "  else",
                  f"    alter vtrim{bit} dc = {supply:.6g}",
                  "  end",
                  f"  let rest = rest - {2 ** bit} * bit"]
    lines += ["  op",
              "  let vref_code$&code = v(vref)",
              "  print vref_code$&code",
              "  let code = code + 1",
              "end",
              ".endc",
              ".end"]

    text = ngspice.run("\n".join(lines) + "\n", setup.folder, "trim", TIMEOUT_S)
    _temperatures(text, 2 ** TRIM_BITS)
    names = [f"vref_code{code}" for code in range(2 ** TRIM_BITS)]
    values = ngspice.read_values(text, names)
    vrefs = {code: values[name] for code, name in enumerate(names)}
    return TrimSearch(vrefs, measure.nearest_code(vrefs, TARGET_V))


# ------------------------------------------------------------------------------
# Drift sweep
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class DriftSweep:
    temps: np.ndarray
    vrefs: np.ndarray


def drift_sweep(setup, search, supply):
    # The circuit text equals that of the trim search, so that every mismatch
    # draw repeats, and the supply moves to the corner's own only by alter.
    lines = circuit(setup, "semper_bias drift sweep", TRIM_SUPPLY_V)
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames"]
    lines += [f"alter vtrim{bit} dc = {level:.6g}" for bit, level in code_levels(search.code, TRIM_SUPPLY_V).items()]
    lines += ["op",
              "let vref_trim = v(vref)",
              "print vref_trim",
              f"alter vsup dc = {supply:.6g}",
              f"alter vpd dc = {supply:.6g}"]
    lines += [f"alter vtrim{bit} dc = {level:.6g}" for bit, level in code_levels(search.code, supply).items()]
    lines += ["op",
              "let vref_op = v(vref)",
              "print vref_op",
              f"dc temp {TRIM_TEMP_C:g} {TRIM_TEMP_C:g} 1",
              "let vref_dc_room = v(vref)",
              "print vref_dc_room",
              f"dc temp {SWEEP_START_C} {SWEEP_STOP_C} {SWEEP_STEP_C}",
              "wrdata drift.txt v(vref)",
              ".endc",
              ".end"]

    table = setup.folder / "drift.txt"
    table.unlink(missing_ok=True)
    text = ngspice.run("\n".join(lines) + "\n", setup.folder, "drift", TIMEOUT_S)
    _temperatures(text, 4)
    values = ngspice.read_values(text, ["vref_trim", "vref_op", "vref_dc_room"])
    sweep = ngspice.read_table(table, ["temp-sweep", "v(vref)"])

    grid = np.arange(SWEEP_START_C, SWEEP_STOP_C + SWEEP_STEP_C / 2, SWEEP_STEP_C, dtype=float)
    temps = sweep["temp-sweep"]
    if temps.shape != grid.shape or np.max(np.abs(temps - grid)) > 1e-6:
        raise BenchError(f"the sweep ran over {temps.tolist()} C, not {SWEEP_START_C} to {SWEEP_STOP_C} C in {SWEEP_STEP_C} K steps")

    if abs(values["vref_trim"] - search.vrefs[search.code]) > SAME_POINT_V:
        raise BenchError(f"VREF at code {search.code}, {TRIM_TEMP_C:g} C and {TRIM_SUPPLY_V:g} V is {values['vref_trim']:.9g} V "
                         f"here and {search.vrefs[search.code]:.9g} V in the trim search, so the sample or the code differs")
    if abs(values["vref_dc_room"] - values["vref_op"]) > SAME_POINT_V:
        raise BenchError(f"the DC sweep gives {values['vref_dc_room']:.9g} V at {TRIM_TEMP_C:g} C, "
                         f"the operating point {values['vref_op']:.9g} V")
    return DriftSweep(temps, sweep["v(vref)"])
