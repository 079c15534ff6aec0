# ==============================================================================
# harness.py  DC decks, trim search and drift sweep
# ==============================================================================

import dataclasses
import sys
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

# One point settled in two transients of one sample differs by the residue of
# the settling and the time step, far below one trim step (3 mV).
SAME_POINT_V  = 0.2e-3

PD_RELEASE_S  = 1e-6
EDGE_S        = 20e-9
CODE_START_S  = 30e-6
DWELL_S       = 10e-6
WINDOW_S      = 2e-6
SETTLE_S      = 35e-6
STEP_S        = 20e-9
MAX_STEP_S    = 100e-9
EDGE_POINTS   = 20

TIMEOUT_S     = 900

TOP_CELL      = "cells/semper_bias.sp"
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
    _existing(root / TOP_CELL, "the project file")
    folder = Path(_required("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(root, _existing(_required("SIGNOFF_HEADER"), "the header"),
                 _existing(_required("SIGNOFF_NETLIST"), "the netlist"), folder)


def _corner_number(name):
    word = _required(name)
    try:
        return float(word)
    except ValueError:
        raise BenchError(f"{name} = {word!r} is not a number") from None


def corner_vdd():
    volts = _corner_number("SIGNOFF_VDD")
    if not 0.5 < volts < 2.0:
        raise BenchError(f"SIGNOFF_VDD = {volts:g} V is no supply of this macro")
    return volts


def corner_temp():
    temp = _corner_number("SIGNOFF_TEMP")
    if not -60 <= temp <= 150:
        raise BenchError(f"SIGNOFF_TEMP = {temp:g} C is outside any corner of this macro")
    return temp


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


MACRO_LINES = ["xdut     vdd  0  pd  trim4  trim3  trim2  trim1  trim0  vref  semper_bias",
               "cload    vref      0     5p"]


def circuit(setup, title, supply, pd_input, trim_inputs, supply_input="dc {supply}", device=MACRO_LINES,
            temp=TRIM_TEMP_C):
    # PD and TRIM reach the macro through kit inverters, so each source carries
    # the complement of its pin. The inverters sit on their own rail, as in the
    # wake deck. A temp of None keeps the corner's, which the header sets.
    lines = [f"* {title}",
             f'.include "{setup.header}"',
             f'.include "{setup.netlist}"',
             *driver_cells(setup),
             f'.include "{setup.root / TOP_CELL}"',
             "",
             f".param supply={supply:.6g}",
             *([f".temp {temp:g}"] if temp is not None else []),
             f"vsup     vsrc      0     {supply_input}",
             "rsup     vsrc      vdd   10",
             f"vdrv     vdrv      0     {supply_input}",
             f"vpd      pd_in     0     {pd_input}",
             "xpd      pd        pd_in     vdrv 0  sg13g2_inv_1"]
    for bit in reversed(range(TRIM_BITS)):
        lines += [f"vtrim{bit}   trim{bit}_in  0     {trim_inputs[bit]}",
                  f"xtrim{bit}   trim{bit}     trim{bit}_in  vdrv 0  sg13g2_inv_1"]
    lines += [*device, ""]
    return lines


def pd_points(supply):
    # PD is held high for the first microsecond, so every run starts from the
    # power-down state and wakes as the macro does. The edge is one straight
    # ramp given in EDGE_POINTS pieces: with its two ends alone, ngspice took
    # steps of 2 ns across it and some drift runs stopped with 'Timestep too
    # small' where the driver began to switch.
    points = ["0 0", f"{PD_RELEASE_S:g} 0"]
    for step in range(1, EDGE_POINTS + 1):
        points.append(f"{PD_RELEASE_S + EDGE_S * step / EDGE_POINTS:.6g} {supply * step / EDGE_POINTS:.6g}")
    return " ".join(points)


def pd_release(supply):
    return f"pwl({pd_points(supply)})"


def code_levels(code, supply):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise BenchError(f"code {code} is out of range")
    # Inverter inputs: a bit at 1 needs its driver input low.
    return {bit: 0.0 if code >> bit & 1 else supply for bit in range(TRIM_BITS)}


def _temperatures(text, expected):
    # ngspice names the temperature of every analysis it starts; they must be
    # the expected ones, in order.
    found = [float(word) for word in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if len(found) != len(expected):
        raise BenchError(f"ngspice ran {len(found)} analyses, not {len(expected)}")
    if any(abs(temp - want) > 1e-9 for temp, want in zip(found, expected)):
        raise BenchError(f"the analyses ran at {found} C, not {list(expected)} C")


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class TrimSearch:
    vrefs: dict
    code: int


def trim_search(setup):
    # One transient wakes the macro at code 0 and then steps through every
    # code. The operating point is not used, because Newton can land on the
    # state where the start-up injector is half on and the core runs low.
    supply = TRIM_SUPPLY_V
    codes = 2 ** TRIM_BITS
    inputs = {}
    for bit in range(TRIM_BITS):
        points = [f"0 {code_levels(0, supply)[bit]:.6g}"]
        for code in range(1, codes):
            edge = CODE_START_S + code * DWELL_S
            points += [f"{edge:g} {code_levels(code - 1, supply)[bit]:.6g}",
                       f"{edge + EDGE_S:g} {code_levels(code, supply)[bit]:.6g}"]
        inputs[bit] = "pwl(" + " ".join(points) + ")"
    lines = circuit(setup, "semper_bias trim search", supply, pd_release(supply), inputs)
    stop = CODE_START_S + codes * DWELL_S
    lines += [".control",
              f"tran {STEP_S:g} {stop:g} 0 {MAX_STEP_S:g}"]
    for code in range(codes):
        end = CODE_START_S + (code + 1) * DWELL_S
        lines += [f"meas tran window{code} avg v(vref) from={end - WINDOW_S:g} to={end:g}",
                  f"let vref_code{code} = window{code}",
                  f"print vref_code{code}"]
    lines += [".endc", ".end"]

    text = ngspice.run("\n".join(lines) + "\n", setup.folder, "trim", TIMEOUT_S)
    _temperatures(text, [TRIM_TEMP_C])
    names = [f"vref_code{code}" for code in range(codes)]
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


def settled_vref(temp, supply, code, name):
    # One wake from power-down at one temperature, VREF averaged over the end.
    levels = code_levels(code, supply)
    return [f"alter vsup dc = {supply:.6g}",
            f"alter vdrv dc = {supply:.6g}",
            f"alter vpd pwl = [ {pd_points(supply)} ]",
            *[f"alter vtrim{bit} dc = {level:.6g}" for bit, level in levels.items()],
            f"option temp = {temp:g}",
            f"tran {STEP_S:g} {SETTLE_S:g} 0 {MAX_STEP_S:g}",
            f"meas tran window_{name} avg v(vref) from={SETTLE_S - WINDOW_S:g} to={SETTLE_S:g}",
            f"let {name} = window_{name}",
            f"print {name}"]


def drift_sweep(setup, search, supply):
    # Every temperature is its own wake from power-down, for the reason given
    # in the trim search. The first run repeats the trim point, so that a
    # different sample or code shows.
    levels = {bit: f"dc {level:.6g}" for bit, level in code_levels(search.code, TRIM_SUPPLY_V).items()}
    lines = circuit(setup, "semper_bias drift sweep", TRIM_SUPPLY_V, pd_release(TRIM_SUPPLY_V), levels)
    grid = np.arange(SWEEP_START_C, SWEEP_STOP_C + SWEEP_STEP_C / 2, SWEEP_STEP_C, dtype=float)
    lines += [".control"]
    lines += settled_vref(TRIM_TEMP_C, TRIM_SUPPLY_V, search.code, "vref_trim")
    for index, temp in enumerate(grid):
        lines += settled_vref(temp, supply, search.code, f"vref_temp{index}")
    lines += [".endc", ".end"]

    text = ngspice.run("\n".join(lines) + "\n", setup.folder, "drift", TIMEOUT_S)
    _temperatures(text, [TRIM_TEMP_C, *grid])
    names = ["vref_trim", *[f"vref_temp{index}" for index in range(len(grid))]]
    values = ngspice.read_values(text, names)

    if abs(values["vref_trim"] - search.vrefs[search.code]) > SAME_POINT_V:
        raise BenchError(f"VREF at code {search.code}, {TRIM_TEMP_C:g} C and {TRIM_SUPPLY_V:g} V is {values['vref_trim']:.9g} V "
                         f"here and {search.vrefs[search.code]:.9g} V in the trim search, so the sample or the code differs")
    return DriftSweep(grid, np.array([values[f"vref_temp{index}"] for index in range(len(grid))]))


# ------------------------------------------------------------------------------
# Bench entry
# ------------------------------------------------------------------------------

def report(bench, figures_of):
    # Figures go to stdout as 'name = value'; any failure exits non-zero, so
    # that signoff counts the run as failed.
    try:
        figures = figures_of()
    except (BenchError, measure.MeasureError, ngspice.SimulationError) as error:
        print(f"Error: {bench} bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
