#!/usr/bin/env python3
# ==============================================================================
# core_terms.py  Temperature terms of the core, -40, 27 and 85 C
# ==============================================================================
# It reads devices inside the core by name, which only the schematic keeps:
#     signoff sim --schematic signoff/semper_bias.toml core_terms --corner C

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, measure, ngspice, settle  # noqa: E402

TEMPS_C   = (-40.0, 27.0, 85.0)
SUFFIXES  = ("m40", "27", "85")
CODE      = harness.MIDDLE_CODE
TIMEOUT_S = 600

# Each temperature is its own wake from power-down at code 16, read at the
# end of the transient. The operating point is not used: on this core Newton
# from the shared hints landed on a state with the translinear output off.
SETTLE_S  = 60e-6
CHECK_S   = 10e-6
SETTLED_V = 0.5e-3

MACRO     = "xdut.xopen"
NODES     = {"vref": "vref", "a": f"{MACRO}.a", "b": f"{MACRO}.b", "d1": f"{MACRO}.d1",
             "r4": f"{MACRO}.r4", "s": f"{MACRO}.s",
             "x": f"{MACRO}.xcore.x", "y": f"{MACRO}.xcore.y"}
RESISTORS = {"r1": "xmir.xr1", "r2": "xmir.xr2", "r4": "xmir.xr4"}

# Devices by role, with the kit device that names the model inside the
# wrapper. M1 is given by one of its eight units. I6 is taken at its source
# xmp6, and I2 is the current of M2 (the shift current passes beside M2:
# its source feeds b and its sink takes it from g2).
DEVICES   = {"m2":       ("xcore.xm2",  "lv_nmos"),
             "m1":       ("xcore.xm1a", "lv_nmos"),
             "m6":       ("xcore.xm6",  "lv_nmos"),
             "in":       ("xcore.xmin", "hv_nmos"),
             "follower": ("xcore.xmf",  "hv_nmos"),
             "floating": ("xcore.xm3",  "hv_nmos"),
             "output":   ("xcore.xm4",  "hv_nmos"),
             "sink2":    ("xcore.xmk2", "lv_nmos"),
             "source6":  ("xcore.xmp6", "lv_pmos")}
NMOS_ROLES = [role for role, (_, device) in DEVICES.items() if device.endswith("nmos")]
PARAMETERS = ("ids", "gm", "gmb", "vds", "weff", "leff")

# The end point is taken as the running state only if VREF is near its value
# and the pair holds at least two thermal voltages between its gates.
VREF_RANGE_V   = (0.45, 0.75)
PAIR_MIN_VT    = 2.0


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def device_vector(role, parameter):
    path, flavour = DEVICES[role]
    return f"@n.{MACRO}.{path}.nsg13_{flavour}[{parameter}]"


def resistor_vector(name):
    return f"@n.{MACRO}.{RESISTORS[name]}.nr1[r_dc]"


def vectors():
    found = {f"v_{node}": f"v({path})" for node, path in NODES.items()}
    found |= {name: resistor_vector(name) for name in RESISTORS}
    found |= {f"{role}_{parameter}": device_vector(role, parameter) for role in DEVICES for parameter in PARAMETERS}
    return found


def names_at(suffix):
    return [f"{name}_{suffix}" for name in vectors()] + [f"drift_{suffix}"]


def deck(setup, supply):
    levels = {bit: f"dc {level:.6g}" for bit, level in harness.code_levels(CODE, supply).items()}
    lines = harness.circuit(setup, "semper_bias core terms", supply, harness.pd_release(supply), levels)
    lines += [".control", "save " + " ".join(vectors().values())]
    for temp, suffix in zip(TEMPS_C, SUFFIXES):
        lines += [f"option temp = {temp:g}",
                  f"tran {harness.STEP_S:g} {SETTLE_S:g} 0 {harness.MAX_STEP_S:g}",
                  "let last = length(v(vref)) - 1",
                  f"meas tran early_{suffix} avg v(vref) from={SETTLE_S - CHECK_S - harness.WINDOW_S:g} to={SETTLE_S - CHECK_S:g}",
                  f"meas tran late_{suffix} avg v(vref) from={SETTLE_S - harness.WINDOW_S:g} to={SETTLE_S:g}",
                  f"let drift_{suffix} = late_{suffix} - early_{suffix}",
                  f"print drift_{suffix}"]
        for name, expression in vectors().items():
            lines += [f"let record = {expression}", f"let {name}_{suffix} = record[last]", f"print {name}_{suffix}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Offset gain
# ------------------------------------------------------------------------------
# dVREF/dVos is VREF in mV per mV in series with the OTA input, at code 16 and
# the corner's own temperature and supply. A threshold step of the input
# device on a is a step of its gate voltage, so its delvto is stepped by
# +-1 mV. Each operating point is solved from the state of a wake of the
# deck's own, because hints made for another core can land Newton elsewhere.
OTA_INPUT  = f"@n.{MACRO}.xota.xmia.nsg13_lv_pmos"
VOS_STEP_V = 1e-3
STEPS      = (("up", VOS_STEP_V), ("down", -VOS_STEP_V), ("again", 0.0))

# parts of the gain
# The leg current times R2 is (a - s) + (R2/R1)(a - d1) + (R2/R5)(a - r5), so
# the step of each term, scaled by VREF over that sum, is its part of the
# gain. The CTAT part is split once more at M2's gate, into the shift
# (b - g2), M2's gate-source voltage with its body effect (g2 - s) and the
# offset itself (a - b).
GAIN_NODES     = {"a": f"{MACRO}.a", "b": f"{MACRO}.b", "d1": f"{MACRO}.d1", "s": f"{MACRO}.s",
                  "r5": f"{MACRO}.r5", "g2": f"{MACRO}.xcore.g2"}
GAIN_RESISTORS = {"r1": "xmir.xr1", "r2": "xmir.xr2", "r5": "xmir.xr5"}


def gain_analysis():
    lines = []
    for name, step in STEPS:
        lines += [f"alter {OTA_INPUT}[delvto] = {step:.6e}", "op", f"let vref_{name} = v(vref)",
                  f"print vref_{name}"]
        for node, path in GAIN_NODES.items():
            lines += [f"let {node}_{name} = v({path})", f"print {node}_{name}"]
    for name, path in GAIN_RESISTORS.items():
        lines += [f"let {name}_gain = @n.{MACRO}.{path}.nr1[r_dc]", f"print {name}_gain"]
    return lines


def gain_parts(values):
    def terms(name):
        node = {key: values[f"{key}_{name}"] for key in GAIN_NODES}
        return {"ctat":  node["a"] - node["s"],
                "ptat":  values["r2_gain"] / values["r1_gain"] * (node["a"] - node["d1"]),
                "corr":  values["r2_gain"] / values["r5_gain"] * (node["a"] - node["r5"]),
                "shift": node["b"] - node["g2"],
                "vgs2":  node["g2"] - node["s"]}

    rest, up, down = terms("again"), terms("up"), terms("down")
    scale = values["vref_again"] / (rest["ctat"] + rest["ptat"] + rest["corr"])
    sign = 1.0 if values["vref_up"] >= values["vref_down"] else -1.0
    return {f"gain_{key}": sign * scale * (up[key] - down[key]) / (2 * VOS_STEP_V) for key in rest}


def offset_gain(setup):
    names = [f"vref_{name}" for name, _ in STEPS]
    names += [f"{node}_{name}" for name, _ in STEPS for node in GAIN_NODES]
    names += [f"{name}_gain" for name in GAIN_RESISTORS]
    values = settle.solve(setup, "offset gain, code 16", harness.MACRO_LINES, gain_analysis(), names)
    vref_0 = values["vref_op_mv"] * 1e-3
    if abs(values["vref_again"] - vref_0) > 1e-6:
        raise harness.BenchError("VREF did not return to its value after the offset steps")
    found = {"vref_op_mv": values["vref_op_mv"],
             "op_error_pct": values["op_error_pct"],
             "gain_dvref_dvos": abs(values["vref_up"] - values["vref_down"]) / (2 * VOS_STEP_V)}
    return found | gain_parts(values)


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def point(values, temp, suffix):
    get = {name[: -len(suffix) - 1]: values[name] for name in names_at(suffix)}
    if abs(get["drift"]) > SETTLED_V:
        raise harness.BenchError(f"at {temp:g} C VREF still moved {get['drift'] * 1e3:.2f} mV over the last "
                                 f"{CHECK_S * 1e6:g} us of the wake")
    vref = get["v_vref"]
    pair = get["v_a"] - get["v_d1"]
    if not VREF_RANGE_V[0] <= vref <= VREF_RANGE_V[1] or pair < PAIR_MIN_VT * measure.thermal_voltage(temp):
        raise harness.BenchError(f"at {temp:g} C the operating point has VREF = {vref:.4f} V and "
                                 f"V(a) - V(d1) = {pair * 1e3:.1f} mV, which is not the running state")

    term = {"vref": vref,
            "vb":   get["v_b"] - get["v_s"],
            "ptat": get["r2"] / get["r1"] * pair,
            "corr": get["r2"] / get["r4"] * (get["v_b"] - get["v_r4"])}
    term["sum"] = term["vb"] + term["ptat"] + term["corr"]
    term["r4_minus_b"] = get["v_r4"] - get["v_b"]
    term["x"] = get["v_x"]
    term["r2_r1"] = get["r2"] / get["r1"]
    term["r2_r4"] = get["r2"] / get["r4"]

    ids = {role: get[f"{role}_ids"] for role in DEVICES}
    term["product"] = measure.translinear_product(ids["in"], ids["floating"], ids["follower"], ids["output"])
    ratio = {role: get[f"{role}_weff"] / get[f"{role}_leff"] for role in DEVICES}
    term["product_design"] = ratio["in"] * ratio["floating"] / (ratio["follower"] * ratio["output"])
    term["i6_i2"] = ids["source6"] / ids["m2"]
    term["m1_vds_vt"] = get["m1_vds"] / measure.thermal_voltage(temp)
    for role in NMOS_ROLES:
        term[f"ic_{role}"] = measure.inversion_coefficient(ids[role], get[f"{role}_gm"], get[f"{role}_gmb"], temp)
    return term


def figures():
    setup = harness.setup_from_environment()
    supply = harness.corner_vdd()
    found = offset_gain(setup)
    text = ngspice.run(deck(setup, supply), setup.folder, "core_terms", TIMEOUT_S)
    harness._temperatures(text, TEMPS_C)
    names = [name for suffix in SUFFIXES for name in names_at(suffix)]
    values = ngspice.read_values(text, names)
    terms = [point(values, temp, suffix) for temp, suffix in zip(TEMPS_C, SUFFIXES)]
    series = {key: np.array([term[key] for term in terms]) for key in terms[0]}
    temps = np.array(TEMPS_C)

    found |= {f"vref_{suffix}_mv": 1e3 * value for suffix, value in zip(SUFFIXES, series["vref"])}
    found["vref_slope_cold_mv_k"] = 1e3 * measure.chord_slope(temps[:2], series["vref"][:2])
    found["vref_slope_hot_mv_k"] = 1e3 * measure.chord_slope(temps[1:], series["vref"][1:])
    found["vref_bow_mv"] = 1e3 * measure.bow(temps, series["vref"])
    found["vb_27_mv"] = 1e3 * series["vb"][1]
    for key in ("vb", "ptat", "corr", "sum"):
        found[f"{key}_slope_mv_k"] = 1e3 * measure.chord_slope(temps, series[key])
    for key in ("vb", "ptat", "corr", "sum"):
        found[f"{key}_bow_mv"] = 1e3 * measure.bow(temps, series[key])
    found["r2_r1"] = series["r2_r1"][1]
    found["r2_r4"] = series["r2_r4"][1]
    found["r4_minus_b_27_mv"] = 1e3 * series["r4_minus_b"][1]
    found["product_design"] = series["product_design"][1]
    for index, suffix in enumerate(SUFFIXES):
        found[f"product_{suffix}"] = series["product"][index]
        found[f"product_error_pct_{suffix}"] = 100 * (series["product"][index] / series["product_design"][index] - 1)
    for index, suffix in enumerate(SUFFIXES):
        found[f"i6_i2_{suffix}"] = series["i6_i2"][index]
    found["i6_i2_t_ratio"] = (series["i6_i2"][2] / series["i6_i2"][0]) / ((85 + measure.KELVIN) / (-40 + measure.KELVIN))
    for index, suffix in enumerate(SUFFIXES):
        found[f"m1_vds_vt_{suffix}"] = series["m1_vds_vt"][index]
        found[f"x_{suffix}_mv"] = 1e3 * series["x"][index]
    for role in NMOS_ROLES:
        for index, suffix in enumerate(SUFFIXES):
            found[f"ic_{role}_{suffix}"] = series[f"ic_{role}"][index]
    return found


if __name__ == "__main__":
    harness.report("core_terms", figures)
