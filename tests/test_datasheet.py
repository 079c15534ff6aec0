# ==============================================================================
# test_datasheet.py  Readers and tables of the datasheet script
# ==============================================================================

import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "datasheet"

sys.path.insert(0, str(REPO / "tools"))
sys.path.insert(0, str(REPO / "tests"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, Place  # noqa: E402
from test_wake_post import record as wake_record  # noqa: E402


def copy_case(tmp_path, name):
    target = tmp_path / name
    shutil.copytree(CASES / name, target)
    return target


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def test_drift_known_answer():
    drift = datasheet.read_drift(CASES / "drift")
    assert drift.temps.tolist() == [-40.0, 27.0, 85.0]
    assert drift.vrefs_mv == pytest.approx([599.4, 600.0, 600.6])
    assert drift.ppm_per_c == pytest.approx(16.0)
    assert drift.error_mv == pytest.approx(0.6)
    assert drift.code == 16


def test_drift_printed_figure_twice_as_large_fails(tmp_path):
    folder = copy_case(tmp_path, "drift")
    rewrite(folder / "command.log", "ppm_per_c = 16", "ppm_per_c = 32")
    with pytest.raises(DatasheetError, match="drift"):
        datasheet.read_drift(folder)


def test_drift_swapped_error_fails(tmp_path):
    folder = copy_case(tmp_path, "drift")
    rewrite(folder / "command.log", "error_mv = 0.6", "error_mv = 1.2")
    with pytest.raises(DatasheetError, match="largest error"):
        datasheet.read_drift(folder)


def test_drift_missing_temperature_fails(tmp_path):
    folder = copy_case(tmp_path, "drift")
    rewrite(folder / "drift.log", "vref_temp1 = 6.0000000000e-01\n", "")
    with pytest.raises(DatasheetError, match="vref_temp1"):
        datasheet.read_drift(folder)


def test_drift_garbled_value_fails(tmp_path):
    folder = copy_case(tmp_path, "drift")
    rewrite(folder / "drift.log", "vref_temp2 = 6.0060000000e-01", "vref_temp2 = 6.00x0e-01")
    with pytest.raises(DatasheetError):
        datasheet.read_drift(folder)


def test_drift_missing_log_fails(tmp_path):
    folder = copy_case(tmp_path, "drift")
    (folder / "drift.log").unlink()
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.read_drift(folder)


# ------------------------------------------------------------------------------
# Trim codes and the untrimmed spread
# ------------------------------------------------------------------------------

def write_trim(folder, untrimmed="603", trimmed="600", code="15", skip=None):
    # VREF rises 3 mV a code from 555 mV, so code 15 gives 600 mV and code 16
    # 603 mV.
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"vref_code{c} = {0.555 + 0.003 * c:.10e}" for c in range(32) if c != skip]
    (folder / "trim.log").write_text("\n".join(lines) + "\n")
    (folder / "command.log").write_text(f"vref_untrimmed_mv = {untrimmed}\nvref_trimmed_mv = {trimmed}\ncode = {code}\n")
    return folder


def test_trim_known_answer(tmp_path):
    trim = datasheet.read_trim(write_trim(tmp_path / "trim"))
    assert trim.code == 15
    assert trim.trimmed_mv == pytest.approx(600.0)
    assert trim.untrimmed_mv == pytest.approx(603.0)
    assert trim.vrefs_mv[0] == pytest.approx(555.0)
    assert trim.vrefs_mv[31] == pytest.approx(648.0)


def test_trim_swapped_figures_fail(tmp_path):
    with pytest.raises(DatasheetError, match="trimmed VREF"):
        datasheet.read_trim(write_trim(tmp_path / "trim", untrimmed="600", trimmed="603"))


def test_trim_other_code_fails(tmp_path):
    with pytest.raises(DatasheetError, match="code 16"):
        datasheet.read_trim(write_trim(tmp_path / "trim", code="16"))


def test_trim_missing_code_fails(tmp_path):
    with pytest.raises(DatasheetError, match="vref_code31"):
        datasheet.read_trim(write_trim(tmp_path / "trim", skip=31))


def write_samples(folder, values):
    for sample, value in enumerate(values, start=1):
        run = folder / f"tt_27c_1v20_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"vref_untrimmed_mv = {value}\n")


def test_untrimmed_known_sigma(tmp_path):
    write_samples(tmp_path, [590, 600, 610])
    values = datasheet.read_untrimmed(tmp_path, "tt_27c_1v20", 3, 10.0)
    assert values.tolist() == [590, 600, 610]


def test_untrimmed_population_sigma_fails(tmp_path):
    write_samples(tmp_path, [590, 600, 610])
    with pytest.raises(DatasheetError, match="sigma"):
        datasheet.read_untrimmed(tmp_path, "tt_27c_1v20", 3, float(np.std([590, 600, 610])))


def test_untrimmed_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [590, 600])
    with pytest.raises(DatasheetError, match="sample_3"):
        datasheet.read_untrimmed(tmp_path, "tt_27c_1v20", 3, 10.0)


def test_untrimmed_extra_sample_fails(tmp_path):
    write_samples(tmp_path, [590, 600, 610, 620])
    with pytest.raises(DatasheetError, match="more than 3"):
        datasheet.read_untrimmed(tmp_path, "tt_27c_1v20", 3, 10.0)


# ------------------------------------------------------------------------------
# Rejection curve
# ------------------------------------------------------------------------------

def test_psrr_known_answer():
    curve = datasheet.read_psrr(CASES / "psrr")
    assert curve.frequency[0] == 1e3 and curve.frequency[-1] == 1e7
    assert curve.points == {"db_10k": 40.0, "db_1m": 30.0}
    assert datasheet.lowest({"tt_27c_1v20": curve}) == "20.0 dB at 100 kHz at tt_27c_1v20"


def test_psrr_swapped_points_fail(tmp_path):
    folder = copy_case(tmp_path, "psrr")
    rewrite(folder / "command.log", "db_10k = 40", "db_10k = 30")
    rewrite(folder / "command.log", "db_1m = 30", "db_1m = 40")
    with pytest.raises(DatasheetError, match="db_10k"):
        datasheet.read_psrr(folder)


def test_psrr_garbled_header_fails(tmp_path):
    folder = copy_case(tmp_path, "psrr")
    rewrite(folder / "psrr.txt", "rejection", "db")
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_psrr(folder)


def test_psrr_falling_frequency_fails(tmp_path):
    folder = copy_case(tmp_path, "psrr")
    rewrite(folder / "psrr.txt", " 1.0000000000e+07", " 1.0000000000e+05")
    with pytest.raises(DatasheetError, match="frequencies"):
        datasheet.read_psrr(folder)


def test_psrr_missing_curve_fails(tmp_path):
    folder = copy_case(tmp_path, "psrr")
    (folder / "psrr.txt").unlink()
    with pytest.raises(DatasheetError, match="not written"):
        datasheet.read_psrr(folder)


# ------------------------------------------------------------------------------
# Wake record
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def post():
    return datasheet.wake_post_module(REPO)


def write_wake(folder, post, change=None):
    folder.mkdir(parents=True, exist_ok=True)
    data = wake_record()
    columns = list(post.COLUMNS)
    lines = [" ".join(f"{name:>18}" for name in columns)]
    lines += [" ".join(f"{data[name][index]:18.10e}" for name in columns) for index in range(data["time"].size)]
    (folder / post.RECORD).write_text("\n".join(lines) + "\n")
    (folder / post.DC_RECORD).write_text("vref_dc = 6.0e-01\n")
    figures = post.figures(data, 0.6)
    figures.update(change or {})
    (folder / "post.log").write_text("".join(f"{name} = {value:.7g}\n" for name, value in figures.items()))
    return figures


def test_wake_known_answer(tmp_path, post):
    figures = write_wake(tmp_path, post)
    wake = datasheet.read_wake(tmp_path, post)
    assert wake.ramp_us == pytest.approx(figures["ramp_us"])
    assert wake.pd_us == pytest.approx(figures["pd_us"])
    assert wake.pd_us > wake.ramp_us
    assert wake.ramp_time_us[0] == pytest.approx(0.0)
    assert wake.pd_time_us[0] == pytest.approx(0.0)
    assert wake.pd_time_us[-1] == pytest.approx(60.0)
    assert wake.ramp_mv[-1] == pytest.approx(600.0, abs=0.1)
    assert wake.pd_mv[-1] == pytest.approx(603.0, abs=0.1)


def test_wake_swapped_times_fail(tmp_path, post):
    figures = post.figures(wake_record(), 0.6)
    write_wake(tmp_path, post, {"ramp_us": figures["pd_us"], "pd_us": figures["ramp_us"]})
    with pytest.raises(DatasheetError, match="ramp wake"):
        datasheet.read_wake(tmp_path, post)


def test_wake_missing_record_fails(tmp_path, post):
    write_wake(tmp_path, post)
    (tmp_path / post.RECORD).unlink()
    with pytest.raises(DatasheetError, match="not written"):
        datasheet.read_wake(tmp_path, post)


# ------------------------------------------------------------------------------
# Places and cells of the table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("words, place", [
    ("tt_27c_1v20", Place("tt_27c_1v20", (), None, None, None)),
    ("ff_85c_1v32 sample 10", Place("ff_85c_1v32", (), 10, None, None)),
    ("tt_27c_1v20, sigma of 30 samples", Place("tt_27c_1v20", (), None, "sigma", 30)),
    ("ss_m40c_1v08 vdd=1.32", Place("ss_m40c_1v08", (("vdd", "1.32"),), None, None, None)),
    ("tt_27c_1v20 temp=-40, mean of 30 samples", Place("tt_27c_1v20", (("temp", "-40"),), None, "mean", 30)),
])
def test_place_known_answer(words, place):
    assert datasheet.parse_where(words) == place


@pytest.mark.parametrize("words", ["", "sample 3", "tt_27c_1v20 sample", "tt_27c_1v20 vdd", "tt_27c_1v20 vdd=",
                                   "tt_27c_1v20, 30 samples", "tt_27c_1v20 sample 2, sigma of 3 samples"])
def test_place_garbled_fails(words):
    with pytest.raises(DatasheetError):
        datasheet.parse_where(words)


def test_cell_range_in_both_orders():
    low, high = Place("tt", (), 1, None, None), Place("tt", (), 2, None, None)
    assert datasheet.corner_cell([(low, 598.69), (high, 601.63)]) == "598.7 to 601.6 (2 samples)"
    assert datasheet.corner_cell([(low, 601.63), (high, 598.69)]) == "598.7 to 601.6 (2 samples)"


def test_cell_statistic_and_point():
    sigma = Place("tt", (), None, "sigma", 30)
    assert datasheet.corner_cell([(sigma, 15.997)]) == "16.00 (sigma of 30)"
    crossed = Place("ss", (("vdd", "1.32"),), None, None, None)
    assert datasheet.corner_cell([(crossed, 20.14338)]) == "20.14 at 1.32 V"
    loaded = Place("tt", (("cload", "5p"), ("temp", "-40")), None, None, None)
    assert datasheet.corner_cell([(loaded, 3.0)]) == "3 at cload=5p, -40 C"
    assert datasheet.corner_cell([(Place("tt", (), None, None, None), 1.0)]) == "1"
    assert datasheet.corner_cell([(Place("tt", (), None, None, None), 2.223571e-05)]) == "2.224e-05"


def test_cell_mixed_figures_fail():
    plain, sample = Place("tt", (), None, None, None), Place("tt", (), 1, None, None)
    with pytest.raises(DatasheetError):
        datasheet.corner_cell([(plain, 1.0), (sample, 2.0)])
    with pytest.raises(DatasheetError):
        datasheet.corner_cell([(plain, 1.0), (plain, 2.0)])


# ------------------------------------------------------------------------------
# Rows, signoff's table and values
# ------------------------------------------------------------------------------

def small_rows():
    return datasheet.config_rows(CASES, "signoff/small.toml")


def test_rows_locked_first():
    rows = small_rows()
    assert [row.name for row in rows] == ["wake_pd", "spread", "accuracy_corners"]
    assert {row.config for row in rows} == {"small"}
    assert [row.limit for row in rows] == ["at most 25", "no limit", "at least 598, at most 602"]
    assert datasheet.config_corners(CASES, "signoff/small.toml") == ["tt_27c_1v20", "ss_m40c_1v08"]
    assert datasheet.row_samples(CASES, "signoff/small.toml", "spread") == 3


def test_status_known_answer():
    status = datasheet.read_status(CASES / "table.md", small_rows())
    assert status == {"wake_pd": "met", "spread": "reported", "accuracy_corners": "missed"}


def test_status_out_of_order_fails(tmp_path):
    lines = (CASES / "table.md").read_text().splitlines()
    (tmp_path / "table.md").write_text("\n".join(lines[:2] + [lines[3], lines[2], lines[4]]) + "\n")
    with pytest.raises(DatasheetError, match="is not row"):
        datasheet.read_status(tmp_path / "table.md", small_rows())


def test_status_missing_row_fails(tmp_path):
    lines = (CASES / "table.md").read_text().splitlines()
    (tmp_path / "table.md").write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(DatasheetError, match="2 rows"):
        datasheet.read_status(tmp_path / "table.md", small_rows())


@pytest.mark.parametrize("words, stretch, state", [
    ("met on the schematic", False, "met"),
    ("missed on the layout", False, "missed"),
    ("not measured", False, "not measured"),
    ("measured on the schematic (stretch)", True, "reported"),
    ("missed on the schematic (stretch)", True, "missed, stretch"),
])
def test_state_known_answer(words, stretch, state):
    assert datasheet.state_of(words, stretch) == state


@pytest.mark.parametrize("words, stretch", [("passed", False), ("met on the schematic (stretch)", False),
                                            ("met on the schematic", True), ("", False)])
def test_state_garbled_fails(words, stretch):
    with pytest.raises(DatasheetError):
        datasheet.state_of(words, stretch)


def test_values_garbled_fail(tmp_path):
    (tmp_path / "values.csv").write_text((CASES / "values.csv").read_text().replace("603.5", "six"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values_csv(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value\nwake_pd,tt_27c_1v20,1\n")
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_values_csv(tmp_path / "values.csv")


def test_table_known_answer():
    rows = small_rows()
    table = datasheet.RunTable(rows, datasheet.read_status(CASES / "table.md", rows),
                               datasheet.read_values_csv(CASES / "values.csv"), True)
    pending = datasheet.read_pending(CASES / "pending")
    lines, listed = datasheet.table_lines([table], ["tt_27c_1v20", "ss_m40c_1v08"], pending)
    assert lines[2] == ("| `wake_pd` after PD falls, VREF within 0.5% of its final value | at most 25 | us "
                        "| 16.14 | 14.57 | extracted core | met |")
    assert lines[3].endswith("| 16.00 (sigma of 3) |  | extracted core | reported |")
    assert "largest \\|error\\| shown" in lines[4]
    assert lines[4].endswith("|  | 599.2 to 603.5 (2 samples) | extracted core | missed, pending |")
    assert listed == [("small:spec:accuracy_corners", "one sample cannot reach 598 to 602")]


def test_table_unmeasured_row_and_sources():
    rows = [datasheet.Row("small", "model_agreement", "model.vref_error_mv", "model against transistors",
                          "mV", None, 1.5, False)]
    lines, _ = datasheet.table_lines([datasheet.RunTable(rows, {}, {}, False)], ["tt_27c_1v20"], {})
    assert lines[2].endswith("|  | model | not measured |")
    schematic = datasheet.Row("small", "wake_pd", "wake.pd_us", "", "us", None, 25, False)
    assert datasheet.source_of(schematic, ["schematic"], False) == "schematic"
    assert datasheet.source_of(schematic, ["schematic"], True) == "extracted core"
    assert datasheet.source_of(schematic, ["layout"], False) == "extracted core"
    assert datasheet.source_of(schematic, ["configured"], True) == "configured netlist"
    with pytest.raises(DatasheetError):
        datasheet.source_of(schematic, ["extracted"], True)
    with pytest.raises(DatasheetError):
        datasheet.source_of(schematic, ["schematic", "layout"], True)


def test_table_figure_at_unknown_corner_fails():
    rows = small_rows()
    table = datasheet.RunTable(rows, datasheet.read_status(CASES / "table.md", rows),
                               datasheet.read_values_csv(CASES / "values.csv"), True)
    with pytest.raises(DatasheetError, match="no corner"):
        datasheet.table_lines([table], ["tt_27c_1v20"], {})


# ------------------------------------------------------------------------------
# Which tree a run belongs to
# ------------------------------------------------------------------------------

def git(root, *words):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *words],
                   cwd=root, check=True, capture_output=True)


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "a.sp").write_text("first\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "b.sp").write_text("deck\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    (tmp_path / "cells" / "a.sp").write_text("second\n")
    git(tmp_path, "commit", "-q", "-a", "-m", "second")
    return tmp_path


def report(inputs):
    return {"version": "1.6c", "inputs": inputs}


def head(root, back=0):
    done = subprocess.run(["git", "rev-parse", "--short=7", f"HEAD~{back}"], cwd=root, capture_output=True, check=True)
    return done.stdout.decode().strip()


def test_run_of_present_tree(tree):
    origin = datasheet.provenance(tree, "run", "small.toml", report(
        {"benches/../cells/a.sp": digest("second\n"), "benches/b.sp": digest("deck\n"), "build/x.gds": "0"}))
    assert origin.present and origin.commit == head(tree) and not origin.unlike_commit
    assert origin.uncompared == ("build/x.gds",)
    assert origin.words() == f"signoff 1.6c run of small.toml, inputs as in commit {head(tree)}"


def test_run_of_older_commit(tree):
    origin = datasheet.provenance(tree, "run", "small.toml", report(
        {"cells/a.sp": digest("first\n"), "benches/b.sp": digest("deck\n")}))
    assert not origin.present and origin.differing == ("cells/a.sp",)
    assert origin.commit == head(tree, 1)
    assert "changed in the present tree since: cells/a.sp" in origin.words()


def test_run_of_uncommitted_tree(tree):
    origin = datasheet.provenance(tree, "run", "small.toml", report(
        {"cells/a.sp": digest("second\n"), "benches/b.sp": digest("other\n")}))
    assert origin.differing == ("benches/b.sp",)
    assert origin.commit == head(tree) and origin.unlike_commit == ("benches/b.sp",)
    assert f"inputs nearest commit {head(tree)} with benches/b.sp differing" in origin.words()


def test_run_without_inputs_fails(tree):
    with pytest.raises(DatasheetError, match="no source inputs"):
        datasheet.provenance(tree, "run", "small.toml", report({"build/x.gds": "0"}))


def test_report_without_inputs_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"version": "1.6c", "name": "x", "verdict": "PASS"}))
    with pytest.raises(DatasheetError, match="has no"):
        datasheet.read_report(tmp_path)
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(DatasheetError):
        datasheet.read_report(tmp_path)


def test_deck_copy_matches():
    deck = (CASES / "deck.sp").read_text()
    assert datasheet.deck_matches(deck, (CASES / "run.sp").read_text())
    assert not datasheet.deck_matches(deck, (CASES / "run.sp").read_text().replace("print vref_op_mv\n", ""))
    swapped = (CASES / "run.sp").read_text().replace("vsup   vsrc  0  dc {vdd} ac 1\nrsup   vsrc  vdd  10",
                                                      "rsup   vsrc  vdd  10\nvsup   vsrc  0  dc {vdd} ac 1")
    assert not datasheet.deck_matches(deck, swapped)


def test_sim_folder_deck_checked(tmp_path):
    run = tmp_path / "spec" / "psrr" / "tt_27c_1v20"
    run.mkdir(parents=True)
    shutil.copy(CASES / "run.sp", run / "run.sp")
    words = datasheet.sim_source(CASES, "signoff/small.toml", "psrr", tmp_path, ["tt_27c_1v20"])
    assert words.startswith(f"`signoff sim` of psrr in {tmp_path}, whose deck equals deck.sp of ")
    rewrite(run / "run.sp", "print vref_op_mv", "print vref")
    with pytest.raises(DatasheetError, match="not deck.sp"):
        datasheet.sim_source(CASES, "signoff/small.toml", "psrr", tmp_path, ["tt_27c_1v20"])
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.sim_source(CASES, "signoff/small.toml", "psrr", tmp_path, ["ss_m40c_1v08"])
    with pytest.raises(DatasheetError, match="no deck bench"):
        datasheet.sim_source(CASES, "signoff/small.toml", "wake", tmp_path, ["tt_27c_1v20"])


# ------------------------------------------------------------------------------
# Generated parts of the datasheet
# ------------------------------------------------------------------------------

def block(name):
    return datasheet.BEGIN.format(name=name) + "\nold\n" + datasheet.END.format(name=name)


def test_block_replaced():
    text = "head\n" + block("rows") + "\ntail\n"
    assert datasheet.replace_block(text, "rows", ["a", "b"]) == (
        "head\n" + datasheet.BEGIN.format(name="rows") + "\na\nb\n" + datasheet.END.format(name="rows") + "\ntail\n")


def test_block_missing_or_twice_fails():
    with pytest.raises(DatasheetError):
        datasheet.replace_block("head\n", "rows", ["a"])
    with pytest.raises(DatasheetError):
        datasheet.replace_block(block("rows") + block("rows"), "rows", ["a"])


def test_datasheet_holds_every_block():
    text = (REPO / datasheet.DOC).read_text()
    for name in ["rows", "caption wake", "caption trim", "caption untrimmed", "caption drift", "caption psrr"]:
        datasheet.replace_block(text, name, ["x"])


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big"), len(data)


def test_pictures_small(tmp_path):
    plt = datasheet.pyplot()
    curve = datasheet.read_psrr(CASES / "psrr")
    datasheet.plot_psrr(plt, {"tt_27c_1v20": curve}, tmp_path / "psrr.png", "Supply rejection: run of a test case")
    datasheet.plot_blocks(plt, tmp_path / "blocks.png")
    for name in ("psrr.png", "blocks.png"):
        width, _, size = png_size(tmp_path / name)
        assert 600 <= width <= 900 and size < 80_000
