# ==============================================================================
# test_logic.py  Logic bench output and its checks on a stand-in macro
# ==============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "logic"
STANDIN = CASES / "standin_semper_bias.sv"

sys.path.insert(0, str(REPO / "tools"))

from semper import icarus, logic  # noqa: E402

specification = importlib.util.spec_from_file_location("logic_bench", REPO / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)


def standin(tmp_path, rtl=logic_bench.RTL, defines=()):
    text, figures = logic_bench.run(tmp_path, [STANDIN], rtl, defines)
    return text.splitlines(), figures


# ------------------------------------------------------------------------------
# Output reader
# ------------------------------------------------------------------------------

def test_clean_output():
    figures = logic.read_output((CASES / "output_clean.log").read_text())
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["wake_pd_us"] == 16.01


def test_counts_match_their_lines():
    figures = logic.read_output((CASES / "output_failed.log").read_text())
    assert figures["failures"] == 2
    assert figures["unknown_outputs"] == 1


@pytest.mark.parametrize("case", ["output_no_failures.log", "output_no_unknowns.log", "output_garbled.log",
                                  "output_fraction.log", "output_nan.log", "output_uncounted.log",
                                  "output_two_words.log", "output_twice.log", "output_empty.log"])
def test_bad_output_fails(case):
    with pytest.raises(logic.LogicError):
        logic.read_output((CASES / case).read_text())


def test_compiler_complaints():
    text = ("rtl/sb_ctrl.sv:5: warning: timescale for sb_ctrl inherited from another file.\n"
            "benches/logic_tb.sv:40: sorry: constant selects are not supported\n")
    assert icarus.complaints(text) == ["benches/logic_tb.sv:40: sorry: constant selects are not supported"]


# ------------------------------------------------------------------------------
# Bench on the stand-in
# ------------------------------------------------------------------------------

def test_known_wake_times(tmp_path):
    # The stand-in is enabled 0.75 us into the ramp, when the supply passes
    # 0.9 V, and within one 10 ns model step after PD falls.
    _, figures = standin(tmp_path)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["wake_pd_us"] == pytest.approx(20.0, abs=0.02)
    assert figures["wake_ramp_us"] == pytest.approx(14.75, abs=0.02)
    assert figures["vref_untrimmed_mv"] == pytest.approx(600.0, abs=1e-3)


def test_wake_times_not_swapped(tmp_path):
    _, figures = standin(tmp_path, defines=["WAKE_PD_NS=14000.0", "WAKE_RAMP_NS=20000.0"])
    assert figures["wake_pd_us"] == pytest.approx(14.0, abs=0.02)
    assert figures["wake_ramp_us"] == pytest.approx(20.75, abs=0.02)


def test_slow_wake_fails(tmp_path):
    lines, figures = standin(tmp_path, defines=["WAKE_PD_NS=26000.0"])
    assert figures["failures"] == 1
    assert any(line.startswith("failed: wake from PD 26.0") for line in lines)


def test_step_within_tolerance_passes(tmp_path):
    _, figures = standin(tmp_path, defines=["STEP_SHARE=0.0055"])
    assert figures["failures"] == 0


@pytest.mark.parametrize("share", ["0.0065", "0.01", "0.0025", "-0.005"])
def test_wrong_step_fails(tmp_path, share):
    _, figures = standin(tmp_path, defines=[f"STEP_SHARE={share}"])
    assert figures["failures"] >= 31


def test_pd_waiting_for_trim_counts(tmp_path):
    # pd is x at the three checks made before TRIM is set.
    lines, figures = standin(tmp_path, rtl=CASES / "sb_ctrl_pd_waits.sv")
    assert figures["unknown_outputs"] == 3
    assert figures["failures"] == 0
    assert sum(line.startswith("unknown: pd is x") for line in lines) == 3


def test_vref_not_a_number_counts(tmp_path):
    # VREF carries the supply's NaN until vdd is set, at the first two checks.
    _, figures = standin(tmp_path, defines=["PASS_NAN"])
    assert figures["unknown_outputs"] == 2


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no source"):
        logic_bench.run(tmp_path, [CASES / "absent.sv"])


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic_bench.run(tmp_path, [CASES / "output_clean.log"])
