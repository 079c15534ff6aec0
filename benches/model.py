#!/usr/bin/env python3
# ==============================================================================
# model.py  Real-number model against the transistors
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, icarus, measure, model_fit, ngspice, wake  # noqa: E402

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
TERM_TEMPS_C   = (-40.0, -20.0, 0.0, 27.0, 45.0, 65.0, 85.0)
VREF_RUN_V     = 0.6
VREF_STEP_V    = 0.03
SUPPLY_STEP_V  = 0.06
SUPPLY_TOP_V   = 1.32
TERM_SETTLE_S  = 60e-6
TERM_CHECK_S   = 10e-6
SETTLED_SHARE  = 1e-4
PAIR_MIN_VT    = 2.0

WAKE_CODE      = harness.MIDDLE_CODE
RAMP_S         = 1e-6
# The model's PD switches where the driven pin of the transistor run is
# half-way through its edge.
PD_SWITCH_S    = 10e-9

TIMEOUT_S      = 600
MODEL_STEP_NS  = 10
MODEL_DWELL_US = 50

# Load on VREF: the 5 pF of the benches and the top level's wiring estimate.
LOAD_F         = 5.03e-12
# The model's power-on level lies below the specified 1.08 V; the macro is
# run only within its specified supply.
VDD_ON_V       = 0.9

LOOP_CELL      = "semper_bias_loop"
MODEL_FILES    = ("model/semper_bias.sv", "model/sb_reference.sv", "rtl/sb_ctrl.sv")


# ------------------------------------------------------------------------------
# Core loop with VREF on a bench source
# ------------------------------------------------------------------------------

def loop_cell(setup):
    # The macro of the top level with sb_trim taken out, so that the output
    # leg drives the bench source instead of R6.
    text = (setup.root / harness.TOP_CELL).read_text()
    found = re.search(r"(?ims)^\.subckt\s+semper_bias_open\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise harness.BenchError(f"{harness.TOP_CELL} holds no .subckt semper_bias_open")
    lines = found[0].splitlines()
    trims = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*x\S*\s.*\bsb_trim\s*$", line)]
    if len(trims) != 1:
        raise harness.BenchError(f"semper_bias_open holds {len(trims)} instances of sb_trim, not one")
    del lines[trims[0]]
    lines[0] = re.sub(r"(?i)semper_bias_open", LOOP_CELL, lines[0], count=1)
    lines[-1] = f".ends {LOOP_CELL}"
    path = setup.folder / "loop_cell.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def term_points(supply):
    second = supply + SUPPLY_STEP_V if supply + SUPPLY_STEP_V <= SUPPLY_TOP_V + 1e-9 else supply - SUPPLY_STEP_V
    points = [(temp, supply, VREF_RUN_V) for temp in TERM_TEMPS_C]
    points += [(harness.TRIM_TEMP_C, supply, VREF_RUN_V + VREF_STEP_V),
               (harness.TRIM_TEMP_C, second, VREF_RUN_V)]
    return points


PROBES = {"a":  "v(xdut.a)", "b": "v(xdut.b)", "d1": "v(xdut.d1)", "s": "v(xdut.s)",
          "r5": "v(xdut.r5)",
          "out": "i(vout)",
          "leg": "@n.xdut.xmir.xmpa.nsg13_lv_pmos[ids]",
          "r1":  "@n.xdut.xmir.xr1.nr1[r_dc]",
          "r2":  "@n.xdut.xmir.xr2.nr1[r_dc]",
          "r5_ohm": "@n.xdut.xmir.xr5.nr1[r_dc]"}


def loop_deck(setup, supply, points):
    # Each point is its own wake from power-down, read at the end of the
    # transient, for the reason given in the trim search.
    levels = {bit: f"dc {level:.6g}" for bit, level in harness.code_levels(WAKE_CODE, supply).items()}
    device = [f'.include "{loop_cell(setup)}"',
              f"xdut     vdd  0  pd  trim4  trim3  trim2  trim1  trim0  vref  vg  vg  {LOOP_CELL}",
              f"vout     vref      0     dc {VREF_RUN_V:g}"]
    lines = harness.circuit(setup, "semper_bias core loop terms", supply, harness.pd_release(supply), levels,
                            device=device)
    saved = [probe for probe in PROBES.values() if not probe.startswith("i(")] + ["vout#branch"]
    lines += [".control", "save " + " ".join(saved)]
    for index, (temp, volts, vref) in enumerate(points):
        lines += [f"alter vsup dc = {volts:.6g}",
                  f"alter vdrv dc = {volts:.6g}",
                  f"alter vpd pwl = [ {harness.pd_points(volts)} ]",
                  f"alter vout dc = {vref:.6g}",
                  *[f"alter vtrim{bit} dc = {level:.6g}" for bit, level in harness.code_levels(WAKE_CODE, volts).items()],
                  f"option temp = {temp:g}",
                  f"tran {harness.STEP_S:g} {TERM_SETTLE_S:g} 0 {harness.MAX_STEP_S:g}",
                  f"meas tran early{index} avg i(vout) from={TERM_SETTLE_S - TERM_CHECK_S - harness.WINDOW_S:g} "
                  f"to={TERM_SETTLE_S - TERM_CHECK_S:g}",
                  f"meas tran late{index} avg i(vout) from={TERM_SETTLE_S - harness.WINDOW_S:g} to={TERM_SETTLE_S:g}",
                  f"let moved{index} = late{index} - early{index}",
                  f"print moved{index}",
                  "let last = length(time) - 1"]
        for name, probe in PROBES.items():
            lines += [f"let record = {probe}", f"let {name}{index} = record[last]", f"print {name}{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_terms(setup, supply):
    points = term_points(supply)
    text = ngspice.run(loop_deck(setup, supply, points), setup.folder, "loop_terms", TIMEOUT_S)
    harness._temperatures(text, [temp for temp, _, _ in points])
    names = [f"{name}{index}" for index in range(len(points)) for name in [*PROBES, "moved"]]
    return points, terms_from_values(ngspice.read_values(text, names), points)


def terms_from_values(values, points):
    # Node a obeys I_leg R2 = (V(a) - V(s)) + (R2/R1) (V(a) - V(d1)) + (R2/R5) (V(a) - V(r5)).
    found = []
    for index, (temp, volts, vref) in enumerate(points):
        missing = [f"{name}{index}" for name in [*PROBES, "moved"] if f"{name}{index}" not in values]
        if missing:
            raise harness.BenchError(f"the core loop run gave no {', '.join(missing)}")
        get = {name: values[f"{name}{index}"] for name in [*PROBES, "moved"]}
        where = f"at {temp:g} C, {volts:g} V and VREF {vref:g} V"
        if get["out"] <= 0 or get["leg"] <= 0:
            raise harness.BenchError(f"{where} the output current is {get['out']:g} A and the leg current "
                                     f"{get['leg']:g} A: both must flow into the core and the bench source")
        if abs(get["moved"]) > SETTLED_SHARE * get["out"]:
            raise harness.BenchError(f"{where} the output current still moved {get['moved']:g} A over the last "
                                     f"{TERM_CHECK_S * 1e6:g} us")
        pair = get["a"] - get["d1"]
        if pair < PAIR_MIN_VT * measure.thermal_voltage(temp):
            raise harness.BenchError(f"{where} V(a) - V(d1) is {pair * 1e3:.1f} mV: the pair is not at its operating point")
        found.append({"ctat": get["a"] - get["s"],
                      "ptat": get["r2"] / get["r1"] * pair,
                      "corr": get["r2"] / get["r5_ohm"] * (get["a"] - get["r5"]),
                      "r2":   get["r2"],
                      "leg":  get["leg"],
                      "out":  get["out"],
                      "offset": get["a"] - get["b"]})
    return found


# ------------------------------------------------------------------------------
# R6 from sb_trim alone
# ------------------------------------------------------------------------------

def shunt_levels(code, supply):
    # A TRIM bit at 1 opens its shunt.
    return {bit: 0.0 if code >> bit & 1 else supply for bit in range(harness.TRIM_BITS)}


def trim_deck(setup, supply):
    lines = ["* sb_trim alone, R6 at every code",
             f'.include "{setup.header}"',
             f'.include "{setup.netlist}"',
             "",
             f"vtop     top       0     dc {supply:.6g}",
             f"vout     out       0     dc {VREF_RUN_V:g}"]
    lines += [f"vsh{bit}     sh{bit}       0     dc {supply:.6g}" for bit in reversed(range(harness.TRIM_BITS))]
    lines += ["xtrim    out  0  top  sh4  sh3  sh2  sh1  sh0  sb_trim", "", ".control"]
    for index, temp in enumerate(TERM_TEMPS_C):
        lines.append(f"option temp = {temp:g}")
        for code in range(model_fit.CODES):
            lines += [*[f"alter vsh{bit} dc = {level:.6g}" for bit, level in shunt_levels(code, supply).items()],
                      "op",
                      f"let r6_{index}_{code} = -{VREF_RUN_V:g} / i(vout)",
                      f"print r6_{index}_{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_network(setup, supply):
    text = ngspice.run(trim_deck(setup, supply), setup.folder, "trim_network", TIMEOUT_S)
    names = [f"r6_{index}_{code}" for index in range(len(TERM_TEMPS_C)) for code in range(model_fit.CODES)]
    values = ngspice.read_values(text, names)
    table = np.array([[values[f"r6_{index}_{code}"] for code in range(model_fit.CODES)]
                      for index in range(len(TERM_TEMPS_C))])
    if np.any(table <= 0):
        raise harness.BenchError("R6 came out negative at some code: the bench source drives the wrong way")
    return table


# ------------------------------------------------------------------------------
# Wake from the supply ramp and from PD
# ------------------------------------------------------------------------------

def edge(start, low, high, pieces=harness.EDGE_POINTS):
    return [f"{start + harness.EDGE_S * step / pieces:.6g} {low + (high - low) * step / pieces:.6g}"
            for step in range(1, pieces + 1)]


def wake_deck(setup, supply):
    # PD is low through the ramp, high from PD_RISE and low again from
    # PD_FALL; the driver input carries the complement.
    pd_input = ["0 {:.6g}".format(supply), f"{wake.PD_RISE:g} {supply:.6g}", *edge(wake.PD_RISE, supply, 0.0),
                f"{wake.PD_FALL:g} 0", *edge(wake.PD_FALL, 0.0, supply)]
    levels = {bit: f"dc {level:.6g}" for bit, level in harness.code_levels(WAKE_CODE, supply).items()}
    lines = harness.circuit(setup, "semper_bias wake for the model", supply, "pwl(" + " ".join(pd_input) + ")", levels,
                            supply_input=f"dc {{supply}} pwl(0 0 {RAMP_S:g} {supply:.6g})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save v(vref)",
              f"tran {harness.STEP_S:g} {wake.RECORD_END:g} 0 {harness.MAX_STEP_S:g}",
              "wrdata wake.txt v(vref)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wake_times(time, vref, supply):
    # The ramp's wake is counted from the instant the supply passes the
    # model's power-on level, where the model starts its own.
    settled = wake.settling(time, vref)
    power_on_s = RAMP_S * VDD_ON_V / supply
    if settled.ramp_s <= power_on_s:
        raise measure.MeasureError(f"VREF settled {settled.ramp_s * 1e6:.3f} us into the ramp, before the supply reached "
                                   f"{VDD_ON_V:g} V")
    return settled.ramp_s - power_on_s, settled.pd_s


def wake_run(setup, supply):
    ngspice.run(wake_deck(setup, supply), setup.folder, "wake", TIMEOUT_S)
    record = ngspice.read_table(setup.folder / "wake.txt", ("time", "v(vref)"))
    return wake_times(record["time"], record["v(vref)"], supply)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def parameters(supply, terms, r6_table, wake_ramp_s, wake_pd_s):
    points = term_points(supply)
    if len(terms) != len(points) or np.shape(r6_table) != (len(TERM_TEMPS_C), model_fit.CODES):
        raise harness.BenchError(f"{len(terms)} core loop points and R6 at {np.shape(r6_table)} temperatures and codes "
                                 f"were given, not {len(points)} and ({len(TERM_TEMPS_C)}, {model_fit.CODES})")
    temps = np.array(TERM_TEMPS_C)
    base = terms[:len(TERM_TEMPS_C)]
    room = TERM_TEMPS_C.index(harness.TRIM_TEMP_C)
    series = {key: np.array([term[key] for term in base]) for key in ("ctat", "ptat", "corr", "r2", "out")}

    found = {"VDD_ON": VDD_ON_V, "WAKE_PD_US": wake_pd_s * 1e6, "WAKE_RAMP_US": wake_ramp_s * 1e6,
             "LOAD_F": LOAD_F, "VDD_RUN": supply, "VREF_RUN": VREF_RUN_V}
    for key, prefix in (("ctat", "CTAT"), ("ptat", "PTAT"), ("corr", "CORR")):
        for order, value in enumerate(model_fit.polynomial(temps, series[key], 3)):
            found[f"{prefix}_{order}"] = value
    found["R2_OHM"], found["R2_TC1"], found["R2_TC2"] = model_fit.tempco(temps, series["r2"])

    # The output leg's ratio is taken against the leg current that the three
    # terms give, so that the model meets the bench source's current at every
    # temperature of the runs.
    total = series["ctat"] + series["ptat"] + series["corr"]
    r2_fit = found["R2_OHM"] * (1 + found["R2_TC1"] * (temps - 27) + found["R2_TC2"] * (temps - 27) ** 2)
    ratio = series["out"] / (total / r2_fit)
    for order, value in enumerate(model_fit.polynomial(temps, ratio, 2)):
        found[f"RATIO_{order}"] = value

    vref_step, supply_step = terms[len(TERM_TEMPS_C)], terms[len(TERM_TEMPS_C) + 1]
    found["OUT_SLOPE"] = model_fit.relative_slope(VREF_RUN_V, base[room]["out"], VREF_RUN_V + VREF_STEP_V, vref_step["out"])
    second = points[len(TERM_TEMPS_C) + 1][1]
    found["SUPPLY_GAIN"] = -model_fit.relative_slope(supply, base[room]["out"], second, supply_step["out"]) * total[room]

    base_ohm, segments, residual = model_fit.trim_segments(dict(enumerate(r6_table[room])))
    found["R6_BASE_OHM"] = base_ohm
    for bit, value in enumerate(segments):
        found[f"R6_SEG{bit}_OHM"] = value
    # one tempco for the whole string, from the mean over codes
    relative = r6_table / r6_table[room]
    _, found["R6_TC1"], found["R6_TC2"] = model_fit.tempco(temps, relative.mean(axis=1))
    return found, residual


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

def model_bench(setup, supply, code, grid, found=None):
    # Without a parameter set the model runs as shipped, on the defaults of
    # sb_reference, and its files take other names.
    if found is None:
        stem, logs, overrides = "shipped", ("shipped_iverilog", "shipped_vvp"), []
    else:
        stem, logs = "model", ("iverilog", "vvp")
        params = setup.folder / "semper_bias_params.svh"
        params.write_text("// Generated by benches/model.py from the block runs of this folder\n"
                          + "".join(f"  defparam dut.reference.{name:<12} = {value:.9e};\n"
                                    for name, value in found.items()))
        overrides = [f'`include "{params}"']
    trace_path = setup.folder / f"{stem}_wake.txt"

    wake_steps = int(round(RAMP_S * 1e9 / MODEL_STEP_NS))
    lines = ["`timescale 1ns / 1ps",
             f"module {stem}_bench;",
             "  logic PD = 1'b0;",
             f"  logic [4:0] TRIM = 5'd{WAKE_CODE};",
             "  real vdd = 0.0;",
             f"  real temp = {harness.TRIM_TEMP_C:g};",
             "  real VREF;",
             "  integer trace;",
             "",
             "  semper_bias dut (.PD(PD), .TRIM(TRIM), .vdd(vdd), .temp(temp), .VREF(VREF));",
             *overrides,
             "",
             "  initial begin",
             f'    trace = $fopen("{trace_path}", "w");',
             '    $fdisplay(trace, "time v(vref)");',
             f"    repeat ({int(round(wake.RECORD_END * 1e9 / MODEL_STEP_NS)) + 1}) begin",
             '      $fdisplay(trace, "%.6e %.9e", $realtime * 1.0e-9, VREF);',
             f"      #({MODEL_STEP_NS});",
             "    end",
             "    $fclose(trace);",
             f"    TRIM = 5'd{code};"]
    for index, temp in enumerate(grid):
        lines += [f"    temp = {temp:g};",
                  f"    #({MODEL_DWELL_US * 1000});",
                  f'    $display("vref_temp{index} = %.9e", VREF);']
    lines += ["    $finish;", "  end", "",
              "  // supply ramp and PD as in the wake run",
              "  initial begin",
              f"    repeat ({wake_steps}) begin",
              f"      #({MODEL_STEP_NS});",
              f"      vdd = vdd + {supply / wake_steps:.9e};",
              "    end",
              f"    vdd = {supply:.9e};",
              f"    #({(wake.PD_RISE + PD_SWITCH_S - RAMP_S) * 1e9:g}) PD = 1'b1;",
              f"    #({(wake.PD_FALL - wake.PD_RISE) * 1e9:g}) PD = 1'b0;",
              "  end",
              "endmodule"]
    bench = setup.folder / f"{stem}_bench.sv"
    bench.write_text("\n".join(lines) + "\n")

    compiled = setup.folder / f"{stem}_bench.vvp"
    sources = [str(setup.root / name) for name in MODEL_FILES]
    icarus.run(["iverilog", "-g2012", "-Wall", "-o", str(compiled), *sources, str(bench)], setup.folder, logs[0],
               TIMEOUT_S, harness.BenchError)
    text = icarus.run(["vvp", "-n", str(compiled)], setup.folder, logs[1], TIMEOUT_S, harness.BenchError)
    values = ngspice.read_values(text, [f"vref_temp{index}" for index in range(len(grid))])
    record = ngspice.read_table(trace_path, ("time", "v(vref)"))
    return np.array([values[f"vref_temp{index}"] for index in range(len(grid))]), record


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures():
    setup = harness.setup_from_environment()
    supply = harness.corner_vdd()

    # block runs
    points, terms = loop_terms(setup, supply)
    r6_table = trim_network(setup, supply)
    wake_ramp_s, wake_pd_s = wake_run(setup, supply)
    found, r6_residual = parameters(supply, terms, r6_table, wake_ramp_s, wake_pd_s)

    # transistors
    search = harness.trim_search(setup)
    sweep = harness.drift_sweep(setup, search, supply)

    # model
    model_vrefs, record = model_bench(setup, supply, search.code, sweep.temps, found)
    model_ramp_s, model_pd_s = wake_times(record["time"], record["v(vref)"], supply)

    # model as shipped
    shipped_vrefs, shipped_record = model_bench(setup, supply, search.code, sweep.temps)
    shipped_ramp_s, shipped_pd_s = wake_times(shipped_record["time"], shipped_record["v(vref)"], supply)

    room = TERM_TEMPS_C.index(harness.TRIM_TEMP_C)
    figures = {"vref_error_mv":      measure.largest_difference(model_vrefs, sweep.vrefs) * 1e3,
               "code":               search.code,
               "error_27_mv":        (float(np.interp(harness.TRIM_TEMP_C, sweep.temps, model_vrefs))
                                      - float(np.interp(harness.TRIM_TEMP_C, sweep.temps, sweep.vrefs))) * 1e3,
               "model_drift_ppm":    measure.box_drift_ppm(sweep.temps, model_vrefs),
               "drift_ppm":          measure.box_drift_ppm(sweep.temps, sweep.vrefs),
               "wake_pd_us":         wake_pd_s * 1e6,
               "wake_ramp_us":       wake_ramp_s * 1e6,
               "model_wake_pd_us":   model_pd_s * 1e6,
               "model_wake_ramp_us": model_ramp_s * 1e6,
               "r6_fit_ohm":         r6_residual,
               "ota_offset_27_mv":   terms[room]["offset"] * 1e3,
               "closure_27_pct":     100 * (terms[room]["leg"] * terms[room]["r2"]
                                            / (terms[room]["ctat"] + terms[room]["ptat"] + terms[room]["corr"]) - 1)}
    figures.update({"shipped_error_mv":     measure.largest_difference(shipped_vrefs, sweep.vrefs) * 1e3,
                    "shipped_drift_ppm":    measure.box_drift_ppm(sweep.temps, shipped_vrefs),
                    "shipped_wake_pd_us":   shipped_pd_s * 1e6,
                    "shipped_wake_ramp_us": shipped_ramp_s * 1e6})
    for name, value in found.items():
        figures[f"param_{name.lower()}"] = value
    return figures


if __name__ == "__main__":
    harness.report("model", figures)
