# ==============================================================================
# test_settle.py  Settled state of the AC benches
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, ngspice, settle  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "settle"

STATE = settle.Settled(vref_v=0.6, m2_a=100e-9, nodesets=[])


# ------------------------------------------------------------------------------
# nodesets
# ------------------------------------------------------------------------------

def test_nodesets_known_answer():
    lines = settle.nodesets(CASES / "state_good.ic")
    assert len(lines) == 10
    assert lines[0] == ".nodeset v(vsrc)=1.2"
    assert lines[1] == ".nodeset v(vdd)=1.1999"
    assert lines[-1] == ".nodeset v(vref)=0.5990771"


@pytest.mark.parametrize("name", ["state_garbled.ic", "state_no_vref.ic", "state_nan.ic", "absent.ic"])
def test_nodesets_refuse(name):
    with pytest.raises(ngspice.SimulationError):
        settle.nodesets(CASES / name)


# ------------------------------------------------------------------------------
# state_errors
# ------------------------------------------------------------------------------

def test_state_errors_known_answer():
    op_error, m2_error = settle.state_errors(0.6024, 101e-9, STATE)
    assert op_error == pytest.approx(0.004)
    assert m2_error == pytest.approx(0.01)


@pytest.mark.parametrize("vref_v, m2_a", [(0.6035, 100e-9), (0.5965, 100e-9),
                                          (0.6, 102.5e-9), (0.6, 97.5e-9),
                                          (0.6, 50e-9), (1.2, 200e-9), (float("nan"), 100e-9)])
def test_state_errors_refuse_another_state(vref_v, m2_a):
    with pytest.raises(harness.BenchError):
        settle.state_errors(vref_v, m2_a, STATE)
