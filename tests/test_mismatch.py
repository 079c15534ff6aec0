# ==============================================================================
# test_mismatch.py  Mismatch terms from device perturbations
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import mismatch, ngspice  # noqa: E402
from semper.mismatch import Device, MismatchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Kit parameters
# ------------------------------------------------------------------------------

def test_read_mos_mismatch():
    text = (CASES / "mos_mismatch_good.lib").read_text()
    assert mismatch.read_mos_mismatch(text, "sg13g2_lv_pmos") == mismatch.MosMismatch(0.002, 0.003, 4e-9, 2e-9)
    assert mismatch.read_mos_mismatch(text, "sg13g2_lv_nmos").delvto_v_um == 0.004


@pytest.mark.parametrize("case", ["mos_mismatch_garbled", "mos_mismatch_missing", "mos_mismatch_twice"])
def test_read_mos_mismatch_refuses(case):
    text = (CASES / f"{case}.lib").read_text()
    with pytest.raises(MismatchError):
        mismatch.read_mos_mismatch(text, "sg13g2_lv_pmos")


def test_mos_sigmas_scale_with_area():
    kit = mismatch.MosMismatch(0.002, 0.003, 4e-9, 2e-9)
    sigmas = mismatch.mos_sigmas(kit, 10e-6, 25e-6)
    assert sigmas["delvto"] == pytest.approx(0.002 / math.sqrt(250))
    assert sigmas["factuo"] == pytest.approx(0.003 / math.sqrt(250))
    assert (sigmas["dw"], sigmas["dl"]) == (4e-9, 2e-9)
    assert mismatch.mos_sigmas(kit, 40e-6, 25e-6)["delvto"] == pytest.approx(sigmas["delvto"] / 2)


@pytest.mark.parametrize("width, length", [(0, 1e-6), (1e-6, -1e-6), (math.nan, 1e-6)])
def test_mos_sigmas_refuse_a_bad_size(width, length):
    with pytest.raises(MismatchError):
        mismatch.mos_sigmas(mismatch.MosMismatch(0.002, 0.003, 4e-9, 2e-9), width, length)


# ------------------------------------------------------------------------------
# Devices and groups
# ------------------------------------------------------------------------------

def test_devices_walk_the_hierarchy():
    text = (CASES / "mismatch_netlist.spice").read_text()
    found = mismatch.devices(text, "top", "xdut")
    assert found == [Device("xdut.xone.xmp", "sg13_lv_pmos"),
                     Device("xdut.xone.xleaf.xm1", "sg13_lv_nmos"),
                     Device("xdut.xone.xleaf.xr1", "rhigh"),
                     Device("xdut.xtwo.xm1", "sg13_lv_nmos"),
                     Device("xdut.xtwo.xr1", "rhigh")]
    assert found[0].inner == "n.xdut.xone.xmp.nsg13_lv_pmos"
    assert found[2].inner == "n.xdut.xone.xleaf.xr1.nr1"


def test_devices_refuse_a_missing_top():
    with pytest.raises(MismatchError, match="no subcircuit"):
        mismatch.devices((CASES / "mismatch_netlist.spice").read_text(), "nothere", "xdut")


def test_devices_refuse_a_cell_without_kit_devices():
    with pytest.raises(MismatchError, match="holds no"):
        mismatch.devices(".subckt empty a b\nxinv a b sg13g2_inv_1\n.ends\n", "empty", "xdut")


def test_devices_refuse_a_cell_defined_twice():
    text = (CASES / "mismatch_netlist.spice").read_text()
    with pytest.raises(MismatchError, match="twice"):
        mismatch.subcircuits(text + "\n.subckt leaf a\n.ends\n")


def test_first_matching_group_wins():
    groups = [("pair", r"\.xm1$"), ("rest", r"\.")]
    assert mismatch.group_of(Device("x.leaf.xm1", "sg13_lv_nmos"), groups) == "pair"
    assert mismatch.group_of(Device("x.leaf.xm10", "sg13_lv_nmos"), groups) == "rest"
    assert mismatch.group_of(Device("xm1", "sg13_lv_nmos"), groups) is None


# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

def test_rss():
    assert mismatch.rss([3.0, -4.0]) == pytest.approx(5.0)
    assert mismatch.rss([]) == 0.0


def test_rss_refuses_a_missing_term():
    with pytest.raises(MismatchError):
        mismatch.rss([1.0, math.nan])


def test_term_keeps_its_sign():
    assert mismatch.term(0.599, 0.600, 0.03) == pytest.approx(-1e-3)
    assert mismatch.term(0.602, 0.600, 0.03) == pytest.approx(2e-3)


@pytest.mark.parametrize("delta, base", [(0.70, 0.60), (math.nan, 0.60), (0.60, math.inf)])
def test_term_refuses_a_jump_or_a_missing_value(delta, base):
    with pytest.raises(MismatchError):
        mismatch.term(delta, base, 0.03)


# ------------------------------------------------------------------------------
# Perturbations in ngspice
# ------------------------------------------------------------------------------

# A diode at a fixed current shows a threshold step nearly one to one on its
# gate, and a 5 % current factor as -ln(1.05) / (gm/I).
DIODE = """* diode perturbation
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.temp 27
ibias 0 g 100n
xdut g g 0 0 sg13_lv_nmos w=2u l=10u
iload 0 r 1u
xres r 0 0 rhigh w=2u l=100u
.control
op
let gate0 = v(g)
let gm_over_i = @{mos}[gm] / @{mos}[ids]
let res0 = v(r)
print gate0 gm_over_i res0
alter @{mos}[delvto] = 1m
op
let gate_vt = v(g)
print gate_vt
alter @{mos}[delvto] = 0
alter @{mos}[factuo] = 1.05
op
let gate_beta = v(g)
print gate_beta
alter @{mos}[factuo] = 1
alter @{res}[nsmm_w] = 0
alter @{res}[nsmm_l] = 0
alter @{res}[sw_mman] = 1
op
let res_rsh = v(r)
print res_rsh
.endc
.end
"""


def models():
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")


def test_kit_instance_parameters_move_as_expected(tmp_path):
    mos = Device("xdut", "sg13_lv_nmos").inner
    res = Device("xres", "rhigh").inner
    deck = DIODE.format(models=models(), mos=mos, res=res)
    names = ["gate0", "gm_over_i", "res0", "gate_vt", "gate_beta", "res_rsh"]
    values = ngspice.read_values(ngspice.run(deck, tmp_path, "diode", 60), names)
    assert values["gate_vt"] - values["gate0"] == pytest.approx(1e-3, rel=0.05)
    assert (values["gate_beta"] - values["gate0"]) * values["gm_over_i"] == pytest.approx(-math.log(1.05), rel=0.1)

    # One sigma of sheet resistance is 5 % / sqrt(W L) in the kit's rhigh,
    # about 0.35 % for this 2u x 100u device.
    assert values["res_rsh"] / values["res0"] - 1 == pytest.approx(0.05 / math.sqrt(2 * 100), rel=0.1)
