#!/usr/bin/env python3
# ==============================================================================
# pmos_share.py  Shares of untrimmed VREF by MOS flavour corner
# ==============================================================================
#     signoff sim --schematic crossings/crossings.toml pmos_share --corner C

import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, ngspice, skew  # noqa: E402

MODELS    = "ihp-sg13g2/libs.tech/ngspice/models"
REFERENCE = "tt"
SUFFIX    = "ref"

# The kit's standard cells keep the corner's devices. They only switch PD and
# the trim shunts, which are settled at the reading.
BLOCKS    = ("sb_startup", "sb_ota", "sb_mirror", "sb_core", "sb_trim")

SETTLE_S     = 60e-6
CHECK_S      = 10e-6
SETTLED_V    = 0.3e-3
VREF_RANGE_V = (0.45, 0.75)
TIMEOUT_S    = 600


@dataclasses.dataclass(frozen=True)
class Flavour:
    cell: str
    prefix: str
    corners: str
    model: str
    parameters: str


LV_PMOS = Flavour("sg13_lv_pmos", "sg13g2_lv_pmos", "cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")
LV_NMOS = Flavour("sg13_lv_nmos", "sg13g2_lv_nmos", "cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")
HV_NMOS = Flavour("sg13_hv_nmos", "sg13g2_hv_nmos", "cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib")

# The kit's sf and fs corners do not keep the nMOS of ss and ff, so the
# difference between ss and sf is not the pMOS alone. Each group is moved to
# the reference corner on its own, and the nMOS of both oxides together.
GROUPS = {"pmos": (LV_PMOS,),
          "nmos": (LV_NMOS, HV_NMOS)}


# ------------------------------------------------------------------------------
# Reference models
# ------------------------------------------------------------------------------

def reference_models(setup, flavour):
    # A copy of the kit's device under another name, with the parameters of
    # the reference corner, so that one netlist holds both corners' devices.
    folder = Path(harness._required("PDK_ROOT"), MODELS)
    corners = harness._existing(folder / flavour.corners, "the kit's corner file").read_text()
    parameters = harness._existing(folder / flavour.parameters, "the kit's parameter file").read_text()
    model = harness._existing(folder / flavour.model, "the kit's model file").read_text()

    new_prefix, new_cell = flavour.prefix + SUFFIX, flavour.cell + SUFFIX
    copy = setup.folder / f"{flavour.cell}_{SUFFIX}_parm.lib"
    copy.write_text(skew.renamed(parameters, flavour.prefix, new_prefix))
    cell = skew.renamed(skew.renamed(skew.wrapper(model, flavour.cell), flavour.prefix, new_prefix), flavour.cell, new_cell)
    cell = skew.renamed(cell, flavour.parameters, str(copy))
    values = [skew.renamed(line, flavour.prefix, new_prefix)
              for line in skew.section_parameters(corners, f"mos_{REFERENCE}", flavour.prefix)]
    library = setup.folder / f"{flavour.cell}_{REFERENCE}.lib"
    library.write_text("\n".join(values) + "\n" + cell + "\n")
    return library, new_cell


def reference_setup(setup, group):
    netlist = setup.netlist.read_text(errors="replace")
    header = setup.header.read_text()
    for flavour in GROUPS[group]:
        library, new_cell = reference_models(setup, flavour)
        netlist, _ = skew.retarget(netlist, BLOCKS, flavour.cell, new_cell)
        header += f'.include "{library}"\n'
    header_copy = setup.folder / f"header_{group}_{REFERENCE}.spice"
    header_copy.write_text(header)
    netlist_copy = setup.folder / f"netlist_{group}_{REFERENCE}.spice"
    netlist_copy.write_text(netlist)
    return dataclasses.replace(setup, header=header_copy, netlist=netlist_copy)


# ------------------------------------------------------------------------------
# Wake at the trim point
# ------------------------------------------------------------------------------

def settled_vref(setup, name):
    supply = harness.TRIM_SUPPLY_V
    levels = {bit: f"dc {level:.6g}" for bit, level in harness.code_levels(harness.MIDDLE_CODE, supply).items()}
    lines = harness.circuit(setup, "semper_bias corner share", supply, harness.pd_release(supply), levels)
    lines += [".control", "save vref",
              f"tran {harness.STEP_S:g} {SETTLE_S:g} 0 {harness.MAX_STEP_S:g}",
              f"meas tran early avg v(vref) from={SETTLE_S - CHECK_S - harness.WINDOW_S:g} to={SETTLE_S - CHECK_S:g}",
              f"meas tran late avg v(vref) from={SETTLE_S - harness.WINDOW_S:g} to={SETTLE_S:g}",
              "let vref_early = early", "print vref_early",
              "let vref_late = late", "print vref_late",
              ".endc", ".end"]
    text = ngspice.run("\n".join(lines) + "\n", setup.folder, name, TIMEOUT_S)
    harness._temperatures(text, [harness.TRIM_TEMP_C])
    values = ngspice.read_values(text, ["vref_early", "vref_late"])
    if abs(values["vref_late"] - values["vref_early"]) > SETTLED_V:
        raise harness.BenchError(f"{name}: VREF still moved {1e3 * (values['vref_late'] - values['vref_early']):.2f} mV "
                                 f"over the last {CHECK_S * 1e6:g} us of the wake")
    if not VREF_RANGE_V[0] <= values["vref_late"] <= VREF_RANGE_V[1]:
        raise harness.BenchError(f"{name}: VREF = {values['vref_late']:.4f} V is not the running state")
    return values["vref_late"]


def figures():
    setup = harness.setup_from_environment()
    process = skew.process_of(setup.header.read_text(), LV_PMOS.corners)
    vref = settled_vref(setup, "corner")
    found = {"vref_mv": 1e3 * vref, "same_process": float(process == REFERENCE)}
    for group in GROUPS:
        moved = settled_vref(reference_setup(setup, group), f"{group}_{REFERENCE}")
        found[f"vref_{group}_{REFERENCE}_mv"] = 1e3 * moved
        found[f"{group}_share_mv"] = 1e3 * (vref - moved)
    return found


if __name__ == "__main__":
    harness.report("pmos_share", figures)
