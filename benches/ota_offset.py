#!/usr/bin/env python3
# ==============================================================================
# ota_offset.py  OTA systematic offset and mirror ratios
# ==============================================================================
# The kit reports the current and drain voltage of a pMOS as magnitudes.
#     signoff sim --schematic crossings/crossings.toml ota_offset --corner C

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, ngspice  # noqa: E402

CODE      = harness.MIDDLE_CODE
TIMEOUT_S = 600
MACRO     = "xdut.xopen"

# The macro wakes from power-down at the trim point and is read at the end of
# the wake. A one-millivolt step of the pair's threshold then gives the gain
# from the OTA input to VREF, solved from that state.
SETTLE_S  = 60e-6
CHECK_S   = 10e-6
SETTLED_V = 0.3e-3
STEP_V    = 1e-3
VREF_RANGE_V = (0.45, 0.75)

NODES = {"vref": "vref", "a": f"{MACRO}.a", "b": f"{MACRO}.b", "vg": "xdut.vg",
         "tail": f"{MACRO}.tail", "o1": f"{MACRO}.o1", "da": f"{MACRO}.xota.da",
         "db": f"{MACRO}.xota.db", "du": f"{MACRO}.xota.du"}

# Devices by role, with the kit device that names the model in the wrapper.
DEVICES = {"leg_a":   ("xmir.xmpa",  "lv_pmos"),
           "leg_b":   ("xmir.xmpb",  "lv_pmos"),
           "pair_a":  ("xota.xmia",  "lv_pmos"),
           "pair_b":  ("xota.xmib",  "lv_pmos"),
           "load_a":  ("xota.xmla",  "lv_nmos"),
           "load_b":  ("xota.xmlb",  "lv_nmos"),
           "fold_a":  ("xota.xmla2", "lv_nmos"),
           "fold_b":  ("xota.xmlb2", "lv_nmos"),
           "top_a":   ("xota.xmu",   "lv_pmos"),
           "top_b":   ("xota.xmu2",  "lv_pmos"),
           "m2":      ("xcore.xm2",  "lv_nmos"),
           "ptat":    ("xcore.xmppa", "lv_pmos"),
           "lift_in": ("xcore.xmpla", "lv_pmos"),
           "sink1":   ("xcore.xml1", "hv_nmos"),
           "sink2":   ("xcore.xml2", "hv_nmos"),
           "ref8":    ("xcore.xmpr", "lv_pmos"),
           "sq_out":  ("xcore.xmp4", "lv_pmos"),
           "rep6":    ("xcore.xmp6", "lv_pmos"),
           "rep7":    ("xcore.xmp7", "lv_pmos")}
PARAMETERS = ("ids", "vds")


def output_units(netlist):
    # The output leg may be split into stacked units, so its current is read
    # from every xmpo device whose drain is the leg's own output.
    body = re.search(r"(?ims)^\.subckt\s+sb_mirror\s.*?^\.ends\b", netlist)
    if not body:
        raise harness.BenchError("the netlist holds no .subckt sb_mirror")
    units = re.findall(r"(?im)^(xmpo\w*)\s+out\s", body[0])
    if not units:
        raise harness.BenchError("sb_mirror holds no output leg unit on out")
    return [unit.lower() for unit in units]


def device_vector(role, parameter, devices=DEVICES):
    path, flavour = devices[role]
    return f"@n.{MACRO}.{path}.nsg13_{flavour}[{parameter}]"


def all_devices(units):
    return DEVICES | {f"leg_{unit}": (f"xmir.{unit}", "lv_pmos") for unit in units}


def vectors(units):
    devices = all_devices(units)
    found = {f"v_{node}": f"v({path})" for node, path in NODES.items()}
    found |= {f"{role}_{parameter}": device_vector(role, parameter, devices) for role in devices for parameter in PARAMETERS}
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(setup, units):
    supply = harness.TRIM_SUPPLY_V
    levels = {bit: f"dc {level:.6g}" for bit, level in harness.code_levels(CODE, supply).items()}
    lines = harness.circuit(setup, "semper_bias OTA offset", supply, harness.pd_release(supply), levels)
    pair = device_vector('pair_a', 'delvto').split('[')[0]
    lines += [".control", "save " + " ".join(vectors(units).values()),
              f"tran {harness.STEP_S:g} {SETTLE_S:g} 0 {harness.MAX_STEP_S:g}",
              "let last = length(v(vref)) - 1",
              f"meas tran early avg v(vref) from={SETTLE_S - CHECK_S - harness.WINDOW_S:g} to={SETTLE_S - CHECK_S:g}",
              f"meas tran late avg v(vref) from={SETTLE_S - harness.WINDOW_S:g} to={SETTLE_S:g}",
              "let settle = late - early", "print settle", "let vref_late = late", "print vref_late"]
    for name, expression in vectors(units).items():
        lines += [f"let record = {expression}", f"let {name} = record[last]", f"print {name}"]

    # gain from the OTA input
    split = f"v({NODES['a']}) - v({NODES['b']})"
    lines += [f"let record = {split}", "let split_base = record[last]", "print split_base",
              f"alter {pair}[delvto] = {STEP_V:g}",
              f"tran {harness.STEP_S:g} {SETTLE_S:g} 0 {harness.MAX_STEP_S:g}",
              f"meas tran stepped avg v(vref) from={SETTLE_S - harness.WINDOW_S:g} to={SETTLE_S:g}",
              "let vref_step = stepped", "print vref_step",
              "let last = length(v(vref)) - 1",
              f"let record = {split}", "let split_step = record[last]", "print split_step",
              f"alter {pair}[delvto] = 0",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures():
    setup = harness.setup_from_environment()
    units = output_units(setup.netlist.read_text(errors="replace"))
    output = ngspice.run(deck(setup, units), setup.folder, "ota_offset", TIMEOUT_S)
    harness._temperatures(output, [harness.TRIM_TEMP_C] * 2)
    names = ["settle", "vref_late", *vectors(units), "split_base", "vref_step", "split_step"]
    get = ngspice.read_values(output, names)

    if abs(get["settle"]) > SETTLED_V:
        raise harness.BenchError(f"VREF still moved {get['settle'] * 1e3:.2f} mV over the last "
                                 f"{CHECK_S * 1e6:g} us of the wake")
    if not VREF_RANGE_V[0] <= get["v_vref"] <= VREF_RANGE_V[1]:
        raise harness.BenchError(f"VREF = {get['v_vref']:.4f} V at the end of the wake is not the running state")

    legs_out = sum(get[f"leg_{unit}_ids"] for unit in units)
    gain = (get["vref_step"] - get["vref_late"]) / (get["split_base"] - get["split_step"])
    offset = get["v_a"] - get["v_b"]
    return {
        "vref_mv":           1e3 * get["v_vref"],
        "offset_mv":         1e3 * offset,
        "gain_vos":          gain,
        "offset_at_vref_mv": 1e3 * gain * offset,
        "ratio_b_a":         get["leg_b_ids"] / get["leg_a_ids"],
        "ratio_out_a":       legs_out / get["leg_a_ids"],
        "ratio_ref_a":       get["ref8_ids"] / get["leg_a_ids"],
        "leg_a_ua":          1e6 * abs(get["leg_a_ids"]),
        "vsd_leg_a_mv":      1e3 * abs(get["leg_a_vds"]),
        "vsd_leg_out_mv":    1e3 * (harness.TRIM_SUPPLY_V - get["v_vref"]),
        "vsd_tail_mv":       1e3 * (harness.TRIM_SUPPLY_V - get["v_tail"]),
        "pair_ratio":        get["pair_b_ids"] / get["pair_a_ids"],
        "load_ratio":        get["load_b_ids"] / get["load_a_ids"],
        "fold_ratio":        get["fold_b_ids"] / get["fold_a_ids"],
        "top_ratio":         get["top_b_ids"] / get["top_a_ids"],
        "vds_fold_a_mv":     1e3 * get["fold_a_vds"],
        "vds_fold_b_mv":     1e3 * get["fold_b_vds"],
        "vds_load_mv":       1e3 * get["load_a_vds"],
        "o1_minus_du_mv":    1e3 * (get["v_o1"] - get["v_du"]),
        **{f"{role}_na": 1e9 * abs(get[f"{role}_ids"]) for role in ("m2", "ptat", "lift_in", "sink1", "sink2", "ref8", "sq_out", "rep6", "rep7")},
        **{f"{role}_vds_mv": 1e3 * abs(get[f"{role}_vds"]) for role in ("ptat", "lift_in", "ref8", "sq_out", "rep6")},
    }


if __name__ == "__main__":
    harness.report("ota_offset", figures)
