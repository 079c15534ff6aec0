# ==============================================================================
# settle.py  AC benches solved at the state that a wake settles to
# ==============================================================================

import dataclasses
import re

from . import harness, ngspice

RAMP_S      = 1e-6
SETTLE_S    = 60e-6
WINDOW_S    = 5e-6

# A wake whose last two windows still differ by more than this has not settled.
SETTLED_FRACTION = 0.1e-2

# The operating point counts only near the wake's own final state.
VREF_FRACTION = 0.5e-2
M2_FRACTION   = 2e-2

# The start-up's sense device is a copy of M2 by its gate; it keeps its name
# when the core is extracted, where M2 itself is renumbered.
SENSE = "@n.xdut.xopen.xstart.xmsb.nsg13_lv_nmos[ids]"
STATE = "settled.ic"

IC_LINE = re.compile(r"^\s*\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Settled:
    vref_v: float
    m2_a: float
    nodesets: list


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

def circuit(setup, title, device):
    # The supply ramps from zero with PD held for the first microsecond, so
    # the wake starts from the zero-current state. The DC values are those of
    # the enabled macro, which the operating point of the AC deck uses.
    supply = harness.corner_vdd()
    levels = {bit: f"dc {level:.6g}" for bit, level in harness.code_levels(harness.MIDDLE_CODE, supply).items()}
    ramp = f"dc {supply:.6g} pwl(0 0 {RAMP_S:g} {supply:.6g})"
    pd_input = f"dc {supply:.6g} {harness.pd_release(supply)}"
    return harness.circuit(setup, title, supply, pd_input, levels, supply_input=ramp, device=device, temp=None)


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

def nodesets(path):
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} was not written")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        found = IC_LINE.match(line)
        if not found:
            raise ngspice.SimulationError(f"{path}:{number}: can't read {line.strip()!r}")
        value = ngspice.number(found[2], f"{path}:{number}")
        lines.append(f".nodeset v({found[1]})={value:.9g}")
    if not any(line.startswith(".nodeset v(vref)=") for line in lines):
        raise ngspice.SimulationError(f"{path} holds no value of vref")
    return lines


def wake(setup, title, device):
    # VREF and the sense current are averaged over the last window, and the
    # window before it must agree, so a wake still under way gives no state.
    late = SETTLE_S - WINDOW_S
    early = late - WINDOW_S
    lines = circuit(setup, f"{title}, settling wake", device)
    lines += [".control",
              f"save v(vref) {SENSE}",
              f"tran {harness.STEP_S:g} {SETTLE_S:g} 0 {harness.MAX_STEP_S:g}",
              f"meas tran vref_early avg v(vref) from={early:g} to={late:g}",
              f"meas tran vref_late avg v(vref) from={late:g} to={SETTLE_S:g}",
              f"meas tran sense_late avg {SENSE} from={late:g} to={SETTLE_S:g}",
              "let settle_early_v = vref_early",
              "let settle_vref_v = vref_late",
              "let settle_m2_a = sense_late",
              "print settle_early_v settle_vref_v settle_m2_a",
              f"wrnodev {STATE}",
              ".endc", ".end"]
    text = ngspice.run("\n".join(lines) + "\n", setup.folder, "settle", harness.TIMEOUT_S)
    harness._temperatures(text, [harness.corner_temp()])
    values = ngspice.read_values(text, ["settle_early_v", "settle_vref_v", "settle_m2_a"])

    vref, early_v, m2 = values["settle_vref_v"], values["settle_early_v"], values["settle_m2_a"]
    if not vref > 0 or not m2 > 0:
        raise harness.BenchError(f"the wake ended at VREF {vref * 1e3:.4g} mV with M2 at {m2 * 1e9:.4g} nA, not running")
    if abs(vref - early_v) > SETTLED_FRACTION * vref:
        raise harness.BenchError(f"VREF moved from {early_v * 1e3:.5g} to {vref * 1e3:.5g} mV over the last "
                                 f"{WINDOW_S * 1e6:g} us of the wake, so it has not settled")
    return Settled(vref, m2, nodesets(setup.folder / STATE))


# ------------------------------------------------------------------------------
# AC deck
# ------------------------------------------------------------------------------

def state_errors(vref_v, m2_a, state):
    op_error = abs(vref_v / state.vref_v - 1)
    m2_error = abs(m2_a / state.m2_a - 1)
    if not op_error <= VREF_FRACTION or not m2_error <= M2_FRACTION:
        raise harness.BenchError(
            f"the operating point (VREF {vref_v * 1e3:.5g} mV, M2 {m2_a * 1e9:.4g} nA) is not the "
            f"settled state (VREF {state.vref_v * 1e3:.5g} mV, M2 {state.m2_a * 1e9:.4g} nA)")
    return op_error, m2_error


def solve(setup, title, device, analysis, names, extra=()):
    # The operating point is solved from the settled state and checked
    # against it before any AC figure is read. ngspice's transient fallback
    # fails the run in ngspice.run.
    state = wake(setup, title, device)
    lines = circuit(setup, title, device)
    lines += [*extra, *state.nodesets, "",
              ".control",
              "op",
              "let vref_op_mv = 1000 * v(vref)",
              f"let m2_op_na = 1e9 * {SENSE}",
              "print vref_op_mv m2_op_na",
              *analysis,
              ".endc", ".end"]
    text = ngspice.run("\n".join(lines) + "\n", setup.folder, title.split()[0], harness.TIMEOUT_S)
    values = ngspice.read_values(text, ["vref_op_mv", "m2_op_na", *names])

    op_error, m2_error = state_errors(values["vref_op_mv"] * 1e-3, values["m2_op_na"] * 1e-9, state)
    figures = {"vref_op_mv": values["vref_op_mv"],
               "vref_settled_mv": state.vref_v * 1e3,
               "op_error_pct": op_error * 100,
               "m2_error_pct": m2_error * 100}
    figures.update({name: values[name] for name in names})
    return figures
