# ==============================================================================
# test_nodeset.py  Operating-point hints written from a settled transient
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import nodeset  # noqa: E402
from semper.ngspice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Reading the last row of the node table
# ------------------------------------------------------------------------------

def test_final_nodes_takes_the_last_row_of_macro_nodes_only():
    nodes = nodeset.final_nodes(CASES / "nodes_good.txt")
    assert nodes == {"xdut.vg": 0.5047, "xdut.xopen.a": 0.2855,
                     "xdut.xopen.xstart.inj": 1.0799, "xdut.xopen.xtrim.xrb.dt": 0.0}


def test_final_nodes_leaves_out_the_extractors_numbered_names():
    # X31's inner node, a node named x12 and an unnamed net of an extracted
    # core go; a named net and a node inside an instance named xnet stay.
    nodes = nodeset.final_nodes(CASES / "nodes_extracted.txt")
    assert nodes == {"xdut.xopen.xcore.g1": 0.3502, "xdut.xopen.xcore.xnet.a": 0.1}


@pytest.mark.parametrize("case", ["nodes_garbled", "nodes_short_row", "nodes_header_only", "nodes_no_macro"])
def test_final_nodes_refuses(case):
    with pytest.raises(SimulationError):
        nodeset.final_nodes(CASES / f"{case}.txt")


def test_final_nodes_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        nodeset.final_nodes(tmp_path / "nodes.txt")


# ------------------------------------------------------------------------------
# Writing the hints
# ------------------------------------------------------------------------------

def test_upper_nodes_hang_from_vdd_and_lower_nodes_from_ground():
    lines = nodeset.nodeset_lines({"xdut.vg": 0.5047, "xdut.xopen.a": 0.2855, "xdut.xopen.inj": 1.08}, 1.08)
    assert lines == [".nodeset v(xdut.vg)={vdd-0.5753}",
                     ".nodeset v(xdut.xopen.a)=0.2855",
                     ".nodeset v(xdut.xopen.inj)={vdd-0.0000}"]


def test_the_split_sits_at_the_stated_share_of_vdd():
    below, above = nodeset.UPPER * 1.2 - 1e-3, nodeset.UPPER * 1.2 + 1e-3
    lines = nodeset.nodeset_lines({"xdut.p": below, "xdut.q": above}, 1.2)
    assert lines[0] == f".nodeset v(xdut.p)={below:.4f}"
    assert lines[1].startswith(".nodeset v(xdut.q)={vdd-")


def test_supply_is_read_from_the_run_deck():
    assert nodeset.supply("* run at ss\n.temp -40\n.param vdd=1.08\nv1 a 0 1\n") == 1.08
    assert nodeset.supply(".PARAM VDD = 1.32\n") == 1.32


@pytest.mark.parametrize("text", ["* no supply here\n", ".param vdd=high\n", ".param vddio=3.3\n"])
def test_supply_refuses(text):
    with pytest.raises(SimulationError):
        nodeset.supply(text)


def test_circuit_needs_a_control_block(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\nr1 a 0 1k\n.end\n")
    with pytest.raises(SimulationError):
        nodeset.circuit(deck)
    deck.write_text("* title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert nodeset.circuit(deck) == "* title\nr1 a 0 1k\n"


# ------------------------------------------------------------------------------
# Split by a second supply
# ------------------------------------------------------------------------------

def test_a_second_supply_splits_by_how_far_each_node_follows_it():
    low = {"xdut.vg": 0.4901, "xdut.xopen.a": 0.4842, "xdut.xopen.d1": 0.4338}
    high = {"xdut.vg": 0.7298, "xdut.xopen.a": 0.4877, "xdut.xopen.d1": 0.4361}
    lines = nodeset.nodeset_lines(low, 1.08, high, 1.32)
    assert lines == [".nodeset v(xdut.vg)={vdd-0.5899}",
                     ".nodeset v(xdut.xopen.a)=0.4842",
                     ".nodeset v(xdut.xopen.d1)=0.4338"]


def test_a_second_supply_must_hold_every_node_and_lie_higher():
    with pytest.raises(SimulationError):
        nodeset.nodeset_lines({"xdut.vg": 0.49, "xdut.a": 0.48}, 1.08, {"xdut.vg": 0.73}, 1.32)
    with pytest.raises(SimulationError):
        nodeset.nodeset_lines({"xdut.vg": 0.49}, 1.08, {"xdut.vg": 0.49}, 1.08)


# ------------------------------------------------------------------------------
# Core loop nodes from the typical corner
# ------------------------------------------------------------------------------

def test_the_core_loop_takes_its_level_from_the_typical_run():
    low = {"xdut.vg": 0.4901, "xdut.xopen.a": 0.4634, "xdut.xopen.tail": 0.6012}
    high = {"xdut.vg": 0.7298, "xdut.xopen.a": 0.4651, "xdut.xopen.tail": 0.6030}
    typical = {"xdut.xopen.a": 0.4041, "xdut.xopen.tail": 0.5500}
    lines = nodeset.nodeset_lines(low, 1.08, high, 1.32, typical)
    assert lines == [".nodeset v(xdut.vg)={vdd-0.5899}",
                     ".nodeset v(xdut.xopen.a)=0.4041",
                     ".nodeset v(xdut.xopen.tail)=0.6012"]


def test_a_core_loop_node_missing_from_the_typical_run_fails():
    with pytest.raises(SimulationError):
        nodeset.nodeset_lines({"xdut.xopen.b": 0.46}, 1.08, typical={"xdut.xopen.a": 0.40})


def test_a_core_loop_node_that_follows_the_supply_fails():
    with pytest.raises(SimulationError):
        nodeset.nodeset_lines({"xdut.xopen.b": 0.46}, 1.08, {"xdut.xopen.b": 0.70}, 1.32,
                              {"xdut.xopen.b": 0.40})
