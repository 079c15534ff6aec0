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

from semper import harness, measure  # noqa: E402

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
    time = np.arange(0, model.RECORD_END_S + step / 2, step)
    ramp = np.where(time > ramp_dead, final * (1 - np.exp(-(time - ramp_dead) / tau)), 0.0)
    since = time - model.PD_FALL_S - pd_dead
    wake = np.where(since > 0, final * (1 - np.exp(-since / tau)), 0.0)
    vref = np.where(time <= model.PD_RISE_S + 0.1 * US, ramp, np.where(time < model.PD_FALL_S, 0.0, wake))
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
        model.run_tool(["nokit-no-such-tool"], tmp_path, "missing")


@pytest.mark.parametrize("script", ["exit 1", "echo 'foo.sv:3: warning: implicit wire'", "echo 'error: bad' >&2"])
def test_run_tool_refuses_failure_and_warnings(tmp_path, script):
    with pytest.raises(harness.BenchError):
        model.run_tool(["sh", "-c", script], tmp_path, "tool")


def test_run_tool_passes_the_timescale_note(tmp_path):
    note = "echo 'rtl/sb_ctrl.sv:5: warning: timescale for sb_ctrl inherited from another file.' >&2; echo done"
    assert model.run_tool(["sh", "-c", note], tmp_path, "tool").strip() == "done"
