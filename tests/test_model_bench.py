# ==============================================================================
# test_model_bench.py  Model bench readers on synthetic inputs
# ==============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "benches" / "model.py"
US = 1e-6

sys.path.insert(0, str(REPO / "tools"))

from semper import harness, icarus, measure, wake  # noqa: E402

specification = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model)


# ------------------------------------------------------------------------------
# Core loop cell
# ------------------------------------------------------------------------------

TOP = """* top
.subckt semper_bias_open VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF drive vg
xmir   VDD VSS vg a b d1 r4 r5 VREF s sb_mirror
{trims}
cw_out  VREF   VSS 30f
.ends semper_bias_open
.subckt semper_bias VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF
xopen  VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF vg vg semper_bias_open
.ends semper_bias
"""
TRIM = "xtrim  VREF VSS pdb sh4 sh3 sh2 sh1 sh0 sb_trim"


def setup_with(tmp_path, trims):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "semper_bias.sp").write_text(TOP.format(trims=trims))
    return harness.Setup(tmp_path, tmp_path / "header", tmp_path / "netlist", tmp_path)


def test_loop_cell_drops_sb_trim_only(tmp_path):
    text = model.loop_cell(setup_with(tmp_path, TRIM)).read_text()
    assert "sb_trim" not in text
    assert text.splitlines()[0].startswith(".subckt semper_bias_loop VDD VSS PD")
    assert text.splitlines()[-1] == ".ends semper_bias_loop"
    assert "xmir" in text and "cw_out" in text
    assert "xopen" not in text


@pytest.mark.parametrize("trims", ["", TRIM + "\n" + TRIM.replace("xtrim", "xtrim2")])
def test_loop_cell_needs_exactly_one_sb_trim(tmp_path, trims):
    with pytest.raises(harness.BenchError):
        model.loop_cell(setup_with(tmp_path, trims))


# ------------------------------------------------------------------------------
# Terms of node a
# ------------------------------------------------------------------------------

POINT = (27.0, 1.2, 0.6)


def values(**change):
    found = {"a": 0.434, "b": 0.4341, "d1": 0.369, "s": 0.144, "r5": 0.4345, "out": 3.26e-6, "leg": 0.82e-6,
             "r1": 300e3, "r2": 480e3, "r5_ohm": 1.2e6, "moved": 1e-12}
    found.update(change)
    return {f"{name}0": value for name, value in found.items()}


def test_terms_of_node_a():
    term = model.terms_from_values(values(), [POINT])[0]
    assert term["ctat"] == pytest.approx(0.290)
    assert term["ptat"] == pytest.approx(480 / 300 * 0.065)
    assert term["corr"] == pytest.approx(480 / 1200 * -0.5e-3)
    assert term["offset"] == pytest.approx(-0.1e-3)


@pytest.mark.parametrize("change", [{"moved": 1e-9}, {"moved": -1e-9}, {"d1": 0.42}, {"out": -3.26e-6},
                                    {"leg": -0.82e-6}])
def test_terms_refuse_a_point_off_its_operating_point(change):
    with pytest.raises(harness.BenchError):
        model.terms_from_values(values(**change), [POINT])


def test_terms_refuse_a_missing_probe():
    broken = values()
    del broken["r50"]
    with pytest.raises(harness.BenchError):
        model.terms_from_values(broken, [POINT])


# ------------------------------------------------------------------------------
# Shunt levels
# ------------------------------------------------------------------------------

def test_shunt_levels_open_the_bits_at_one():
    assert model.shunt_levels(0b10010, 1.2) == {0: 1.2, 1: 0.0, 2: 1.2, 3: 1.2, 4: 0.0}


# ------------------------------------------------------------------------------
# Wake times
# ------------------------------------------------------------------------------

def wake_record(ramp_dead=2 * US, pd_dead=3 * US, tau=1 * US, final=0.6, step=0.01 * US):
    time = np.arange(0, wake.RECORD_END + step / 2, step)
    ramp = np.where(time > ramp_dead, final * (1 - np.exp(-(time - ramp_dead) / tau)), 0.0)
    since = time - wake.PD_FALL - pd_dead
    after_pd = np.where(since > 0, final * (1 - np.exp(-since / tau)), 0.0)
    vref = np.where(time <= wake.PD_RISE + 0.1 * US, ramp, np.where(time < wake.PD_FALL, 0.0, after_pd))
    return time, vref


def test_wake_times_of_a_known_record():
    ramp_s, pd_s = model.wake_times(*wake_record(), 1.2)
    assert ramp_s == pytest.approx(2 * US + US * math.log(200) - 0.75 * US, rel=1e-3)
    assert pd_s == pytest.approx(3 * US + US * math.log(200), rel=1e-3)


def test_wake_times_keep_the_two_wakes_apart():
    ramp_s, pd_s = model.wake_times(*wake_record(ramp_dead=4 * US, pd_dead=1 * US), 1.2)
    assert ramp_s > pd_s
    ramp_s, pd_s = model.wake_times(*wake_record(ramp_dead=1 * US, pd_dead=4 * US), 1.2)
    assert pd_s > ramp_s


def test_wake_times_refuse_a_record_that_never_settles():
    time, vref = wake_record()
    # still rising by 10 % over the final window
    vref = np.where(time > 125 * US, vref * (1 + 0.1 * (time - 125 * US) / (5 * US)), vref)
    with pytest.raises(measure.MeasureError):
        model.wake_times(time, vref, 1.2)


def test_wake_times_refuse_nan():
    time, vref = wake_record()
    vref[500] = float("nan")
    with pytest.raises(measure.MeasureError):
        model.wake_times(time, vref, 1.2)


# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------

def test_run_tool_refuses_a_missing_tool(tmp_path):
    with pytest.raises(harness.BenchError):
        icarus.run(["nokit-no-such-tool"], tmp_path, "missing", model.TIMEOUT_S, harness.BenchError)


@pytest.mark.parametrize("script", ["exit 1", "echo 'foo.sv:3: warning: implicit wire'", "echo 'error: bad' >&2"])
def test_run_tool_refuses_failure_and_warnings(tmp_path, script):
    with pytest.raises(harness.BenchError):
        icarus.run(["sh", "-c", script], tmp_path, "tool", model.TIMEOUT_S, harness.BenchError)


def test_run_tool_passes_the_timescale_note(tmp_path):
    note = "echo 'rtl/sb_ctrl.sv:5: warning: timescale for sb_ctrl inherited from another file.' >&2; echo done"
    assert icarus.run(["sh", "-c", note], tmp_path, "tool", model.TIMEOUT_S, harness.BenchError).strip() == "done"


# ------------------------------------------------------------------------------
# Parameters from known block runs
# ------------------------------------------------------------------------------

def known_runs(supply=1.2):
    temps = np.array(model.TERM_TEMPS_C)
    delta = temps - 27.0
    r2 = 480e3 * (1 - 2.3e-3 * delta + 2e-6 * delta ** 2)
    ctat = 0.29 - 0.25e-3 * delta + 2e-7 * delta ** 2
    ptat = 0.111 + 0.38e-3 * delta
    corr = -0.1e-3 - 0.15e-3 * delta
    ratio = 3.97 - 1.5e-4 * delta
    out = ratio * (ctat + ptat + corr) / r2
    terms = [{"ctat": c, "ptat": p, "corr": k, "r2": r, "out": o} for c, p, k, r, o in zip(ctat, ptat, corr, r2, out)]
    room = model.TERM_TEMPS_C.index(27.0)
    # 1 % less current at 30 mV more VREF, 0.1 % more at 60 mV more supply
    terms.append(dict(terms[room], out=out[room] * 0.99))
    terms.append(dict(terms[room], out=out[room] * 1.001))
    codes = np.arange(32)
    network = 167.5e3 + np.array([sum(1e3 * 2 ** bit for bit in range(5) if code >> bit & 1) for code in codes])
    table = np.outer(1 - 2.3e-3 * delta + 2.1e-6 * delta ** 2, network)
    return terms, table, room, ctat + ptat + corr


def test_parameters_of_known_runs():
    terms, table, room, total = known_runs()
    found, residual = model.parameters(1.2, terms, table, 11e-6, 16e-6)
    assert [found[f"CTAT_{n}"] for n in range(4)] == pytest.approx([0.29, -0.25e-3, 2e-7, 0.0], abs=1e-12)
    assert [found[f"PTAT_{n}"] for n in range(2)] == pytest.approx([0.111, 0.38e-3])
    assert [found[f"CORR_{n}"] for n in range(2)] == pytest.approx([-0.1e-3, -0.15e-3])
    assert (found["R2_OHM"], found["R2_TC1"], found["R2_TC2"]) == pytest.approx((480e3, -2.3e-3, 2e-6))
    assert [found[f"RATIO_{n}"] for n in range(3)] == pytest.approx([3.97, -1.5e-4, 0.0], abs=1e-9)
    assert found["OUT_SLOPE"] == pytest.approx(0.01 / 0.03)
    assert found["SUPPLY_GAIN"] == pytest.approx(0.001 / 0.06 * total[room])
    assert found["R6_BASE_OHM"] == pytest.approx(167.5e3)
    assert [found[f"R6_SEG{bit}_OHM"] for bit in range(5)] == pytest.approx([1e3, 2e3, 4e3, 8e3, 16e3])
    assert (found["R6_TC1"], found["R6_TC2"]) == pytest.approx((-2.3e-3, 2.1e-6))
    assert (found["WAKE_RAMP_US"], found["WAKE_PD_US"]) == pytest.approx((11.0, 16.0))
    assert residual < 1e-6


def test_parameters_take_the_second_supply_below_a_high_corner():
    # At 1.32 V the second run sits at 1.26 V, so the same rise of current
    # means a falling gain.
    terms, table, room, total = known_runs()
    found, _ = model.parameters(1.32, terms, table, 11e-6, 16e-6)
    assert found["SUPPLY_GAIN"] == pytest.approx(-0.001 / 0.06 * total[room])


def test_parameters_refuse_a_missing_temperature():
    terms, table, _, _ = known_runs()
    with pytest.raises(harness.BenchError):
        model.parameters(1.2, terms[1:], table, 11e-6, 16e-6)
    with pytest.raises(harness.BenchError):
        model.parameters(1.2, terms, table[1:], 11e-6, 16e-6)


def test_parameters_refuse_a_garbled_term():
    terms, table, _, _ = known_runs()
    terms[2] = dict(terms[2], ctat=float("nan"))
    with pytest.raises(measure.MeasureError):
        model.parameters(1.2, terms, table, 11e-6, 16e-6)
