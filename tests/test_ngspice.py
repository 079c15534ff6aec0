# ==============================================================================
# test_ngspice.py  ngspice runs and output readers
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import ngspice  # noqa: E402
from semper.ngspice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_read_values():
    text = (CASES / "values_good.log").read_text()
    values = ngspice.read_values(text, ["vref_code0", "vref_code1", "vref_op"])
    assert values == {"vref_code0": 0.55012345678, "vref_code1": 0.55312345678, "vref_op": -1.25e-3}


def test_read_values_keeps_similar_names_apart():
    values = ngspice.read_values("vref_code10 = 2.0e-01\nvref_code1 = 1.0e-01\n", ["vref_code1", "vref_code10"])
    assert values == {"vref_code1": 0.1, "vref_code10": 0.2}


@pytest.mark.parametrize("case", ["values_garbled", "values_two_words", "values_nan", "values_repeated", "values_empty"])
def test_read_values_refuses(case):
    text = (CASES / f"{case}.log").read_text()
    with pytest.raises(SimulationError):
        ngspice.read_values(text, ["vref_code0", "vref_code1"])


def test_read_values_refuses_a_missing_name():
    text = (CASES / "values_good.log").read_text()
    with pytest.raises(SimulationError):
        ngspice.read_values(text, ["vref_code0", "vref_code2"])


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def test_read_table():
    table = ngspice.read_table(CASES / "table_good.txt", ["temp-sweep", "v(vref)"])
    assert table["temp-sweep"].tolist() == [-40.0, -35.0, -30.0]
    assert table["v(vref)"] == pytest.approx(np.array([0.60203078665, 0.60127483745, 0.60049809243]))


@pytest.mark.parametrize("case", ["table_garbled", "table_short_row", "table_header_only", "table_paired", "no_such_table"])
def test_read_table_refuses(case):
    with pytest.raises(SimulationError):
        ngspice.read_table(CASES / f"{case}.txt", ["temp-sweep", "v(vref)"])


def test_read_table_refuses_swapped_columns():
    with pytest.raises(SimulationError):
        ngspice.read_table(CASES / "table_good.txt", ["v(vref)", "temp-sweep"])


# ------------------------------------------------------------------------------
# Failure lines
# ------------------------------------------------------------------------------

def test_clean_log_has_no_failure():
    assert ngspice.failures((CASES / "log_clean.log").read_text()) == []


@pytest.mark.parametrize("case, phrase", [
    ("log_error", "unknown subckt"),
    ("log_timestep", "Timestep too small"),
    ("log_transient_op", "Transient op started"),
])
def test_failure_lines(case, phrase):
    found = ngspice.failures((CASES / f"{case}.log").read_text())
    assert found and phrase in found[0]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

DIVIDER = """* divider
.lib {models}/cornerRES.lib res_typ
vin a 0 1.2
xtop a b 0 rhigh w=1u l=10u
xbottom b 0 0 rhigh w=1u l=10u
.control
op
let half = v(b)
print half
.endc
.end
"""


def models():
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")


def test_run_reads_a_divider(tmp_path):
    text = ngspice.run(DIVIDER.format(models=models()), tmp_path, "divider", 60)
    assert ngspice.read_values(text, ["half"])["half"] == pytest.approx(0.6, rel=1e-6)
    assert (tmp_path / "divider.log").read_text().startswith(text)


def test_run_fails_on_an_unknown_cell(tmp_path):
    deck = DIVIDER.format(models=models()).replace("rhigh w=1u l=10u\nxbottom", "nokit_res w=1u\nxbottom")
    with pytest.raises(SimulationError, match="unknown subckt|Error"):
        ngspice.run(deck, tmp_path, "broken", 60)


def test_run_fails_on_a_missing_include(tmp_path):
    deck = DIVIDER.format(models=models()).replace(".lib", ".include /nonexistent/nokit.lib\n.lib", 1)
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, "missing", 60)


def test_run_fails_on_a_time_out(tmp_path):
    deck = DIVIDER.format(models=models()).replace("op\n", "tran 1p 1m\n")
    with pytest.raises(SimulationError, match="did not finish"):
        ngspice.run(deck, tmp_path, "slow", 0.5)


# ------------------------------------------------------------------------------
# Temperature cards
# ------------------------------------------------------------------------------

TEMPERATURE = """* temperature cards
.lib {models}/cornerRES.lib res_typ
.temp -40
{card}
vin a 0 1
xload a 0 0 rhigh w=1u l=10u
.control
op
.endc
.end
"""


@pytest.mark.parametrize("card, used", [(".temp 27", "27.000000"), (".options temp=27", "-40.000000")])
def test_a_later_temp_card_wins_over_the_header(tmp_path, card, used):
    # The trim decks rely on this, because .options temp loses to the header's .temp.
    text = ngspice.run(TEMPERATURE.format(models=models(), card=card), tmp_path, "temperature", 60)
    assert re.findall(r"Doing analysis at TEMP = (\S+)", text) == [used]
