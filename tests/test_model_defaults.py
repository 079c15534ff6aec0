# ==============================================================================
# test_model_defaults.py  Model defaults written from a parameter file
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "model_defaults"
SCRIPT = REPO / "tools" / "semper" / "model_defaults.py"

sys.path.insert(0, str(REPO / "tools"))

from semper import model_defaults  # noqa: E402


def run_script(module, params, corner="ff_85c_1v32", commit="0123abc"):
    return subprocess.run([sys.executable, str(SCRIPT), str(params), str(module), "--corner", corner,
                           "--commit", commit], capture_output=True, text=True, timeout=60)


@pytest.fixture
def module(tmp_path):
    copy = tmp_path / "module.sv"
    shutil.copy(CASES / "module.sv", copy)
    return copy


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_values_and_source_are_rewritten_in_their_columns(module):
    done = run_script(module, CASES / "params_good.svh")
    assert done.returncode == 0, done.stderr
    assert module.read_text() == (CASES / "expected.sv").read_text()


def test_the_shipped_module_takes_its_own_values_back(tmp_path):
    # Every default of model/sb_reference.sv, written out as the model bench
    # writes them, must give the same parameter lines again.
    copy = tmp_path / "sb_reference.sv"
    shutil.copy(REPO / "model" / "sb_reference.sv", copy)
    text = copy.read_text()
    values = {}
    for line in text.splitlines():
        match = model_defaults.PARAMETER.fullmatch(line)
        if match:
            values[match["name"]] = float(match["value"])
    params = tmp_path / "semper_bias_params.svh"
    params.write_text("".join(f"  defparam dut.reference.{name:<12} = {value:.9e};\n" for name, value in values.items()))
    done = run_script(copy, params, "tt_27c_1v20", "3b0f189")
    assert done.returncode == 0, done.stderr
    before = [line for line in text.splitlines() if "parameter real" in line]
    after = [line for line in copy.read_text().splitlines() if "parameter real" in line]
    assert after == before


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("params, cause", [
    ("params_missing.svh", "CTAT_1 of the module is missing"),
    ("params_extra.svh", "no parameter CTAT_2"),
    ("params_garbled.svh", "not a number"),
    ("params_nan.svh", "not finite"),
    ("params_twice.svh", "CTAT_0 is given twice"),
    ("params_unparsed.svh", "not a defparam line"),
    ("params_absent.svh", "No such file"),
])
def test_a_bad_parameter_file_fails_and_leaves_the_module(module, params, cause):
    done = run_script(module, CASES / params)
    assert done.returncode != 0
    assert cause in done.stderr
    assert module.read_text() == (CASES / "module.sv").read_text()


def test_a_name_twice_in_the_module_fails(tmp_path):
    copy = tmp_path / "module.sv"
    shutil.copy(CASES / "module_twice.sv", copy)
    done = run_script(copy, CASES / "params_good.svh")
    assert done.returncode != 0
    assert "gives CTAT_0 twice" in done.stderr


@pytest.mark.parametrize("corner, commit", [("tt_27c_1v20", ""), ("tt_27c_1v20", "HEAD"), ("", "0123abc")])
def test_a_missing_corner_or_commit_fails(module, corner, commit):
    done = run_script(module, CASES / "params_good.svh", corner, commit)
    assert done.returncode != 0
    assert module.read_text() == (CASES / "module.sv").read_text()
