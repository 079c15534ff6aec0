# ==============================================================================
# test_skew.py  One MOS flavour moved to another corner
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import skew  # noqa: E402
from semper.skew import SkewError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "skew"


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Corner files
# ------------------------------------------------------------------------------

def test_process_of_reads_the_mos_section():
    assert skew.process_of(read("header_ss.spice"), "cornerMOSlv.lib") == "ss"


@pytest.mark.parametrize("header", ["header_two.spice", "netlist.spice"])
def test_process_of_needs_exactly_one_section(header):
    with pytest.raises(SkewError):
        skew.process_of(read(header), "cornerMOSlv.lib")


def test_section_parameters_keep_one_flavour_of_one_section():
    found = skew.section_parameters(read("corner_good.lib"), "mos_tt", "sg13g2_lv_pmos")
    assert found == [".param sg13g2_lv_pmos_ctl    = 1.9570",
                     ".param sg13g2_lv_pmos_toxo   = 1.0000"]


def test_section_parameters_skip_the_mismatch_section():
    found = skew.section_parameters(read("corner_good.lib"), "mos_tt", "sg13g2_lv_pmos")
    assert not any("9.9999" in line for line in found)


@pytest.mark.parametrize("case, section", [("corner_twice.lib", "mos_tt"),
                                           ("corner_no_pmos.lib", "mos_tt"),
                                           ("corner_good.lib", "mos_ff")])
def test_section_parameters_refuse(case, section):
    with pytest.raises(SkewError):
        skew.section_parameters(read(case), section, "sg13g2_lv_pmos")


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def test_renamed_follows_suffixes_but_not_longer_names():
    text = "sg13g2_lv_pmos_psp sg13g2_lv_pmos_ctl sg13g2_lv_pmosx"
    assert skew.renamed(text, "sg13g2_lv_pmos", "sg13g2_lv_pmosref") == \
        "sg13g2_lv_pmosref_psp sg13g2_lv_pmosref_ctl sg13g2_lv_pmosx"


def test_renamed_refuses_an_absent_name():
    with pytest.raises(SkewError):
        skew.renamed("sg13g2_lv_nmos_psp", "sg13g2_lv_pmos", "sg13g2_lv_pmosref")


def test_wrapper_takes_one_subcircuit():
    found = skew.wrapper(read("model_good.lib"), "sg13_lv_pmos")
    assert found.startswith(".subckt sg13_lv_pmos d g s b")
    assert found.endswith(".ends")
    assert "sg13g2_lv_nmos_psp" not in found


def test_wrapper_refuses_a_missing_cell():
    with pytest.raises(SkewError):
        skew.wrapper(read("model_good.lib"), "sg13_hv_pmos")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_retarget_moves_only_the_named_cells():
    netlist, count = skew.retarget(read("netlist.spice"), ["sb_mirror"], "sg13_lv_pmos", "sg13_lv_pmosref")
    assert count == 2
    lines = netlist.splitlines()
    assert "xmpa   a    vg  VDD VDD sg13_lv_pmosref w=10u l=25u" in lines
    assert "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n" in lines


def test_retarget_refuses_when_nothing_moves():
    with pytest.raises(SkewError):
        skew.retarget(read("netlist.spice"), ["sb_ota"], "sg13_lv_pmos", "sg13_lv_pmosref")
