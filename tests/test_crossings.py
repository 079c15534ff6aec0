# ==============================================================================
# test_crossings.py  Table of the crossing runs
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "crossings"
SCRIPT = REPO / "tools" / "semper" / "crossings.py"

sys.path.insert(0, str(REPO / "tools"))

from semper import crossings  # noqa: E402


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=REPO,
                          capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_runs_by_corner():
    runs, verdicts = crossings.read_log(CASES / "crossings_wake.log", "wake")
    assert list(runs) == ["ss_m40c_1v32_typ", "ss_85c_1v08_bcs", "ff_85c_1v08_typ"]
    assert runs["ss_m40c_1v32_typ"]["pd_us"] == "12.145"
    assert runs["ss_m40c_1v32_typ"]["inject_fires_pd"] == "2"
    assert runs["ss_85c_1v08_bcs"].startswith("the post of bench wake exited with 1")
    assert len(verdicts) == 2


def test_table_lists_failures_too():
    runs, _ = crossings.read_log(CASES / "crossings_wake.log", "wake")
    lines, errors = crossings.bench_table("wake", runs)
    assert lines[0].startswith("| corner | pd_us | ramp_us | inject_fires_pd |")
    assert lines[2].startswith("| ss_m40c_1v32_typ | 12.145 | 13.39 | 2 | 1 |")
    assert lines[3] == "| ss_85c_1v08_bcs | " + " | ".join([crossings.MISSING] * 8) + " |"
    assert len(errors) == 1 and errors[0].startswith("- ss_85c_1v08_bcs: the post")


def test_document_keeps_the_verdicts(tmp_path):
    out = tmp_path / "crossings.md"
    out.write_text("# Crossings\n\nText.\n\n<!-- runs -->\nold table\n")
    done = run_script(out, CASES, "wake")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text.startswith("# Crossings\n\nText.\n\n<!-- runs -->\n")
    assert "old table" not in text
    assert "row inject_once_pd, missed on the schematic: 2 (at most 1)" in text
    assert "vdd=1.32" not in text.split("```")[0]


def test_keep_replaces_only_the_benches_named(tmp_path):
    out = tmp_path / "crossings.md"
    out.write_text("# Crossings\n\n<!-- runs -->\n")
    assert run_script(out, CASES, "wake", "trim").returncode == 0
    wake_section = crossings.sections(out.read_text())["wake"]
    logs = tmp_path / "logs"
    logs.mkdir()
    trim_log = (CASES / "crossings_trim.log").read_text().replace("604.71", "601.00")
    (logs / "crossings_trim.log").write_text(trim_log)
    done = run_script("--keep", out, logs, "trim")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text.startswith("# Crossings\n\n<!-- runs -->\n")
    assert crossings.sections(text)["wake"] == wake_section
    assert "| tt_27c_1v20 | 601.00 | 600.12 | 15 |" in text
    assert "604.71" not in text
    assert text.index("### wake") < text.index("### trim")


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_log_without_verdict_is_said(tmp_path):
    shutil.copy(CASES / "crossings_noverdict.log", tmp_path / "crossings_wake.log")
    out = tmp_path / "crossings.md"
    out.write_text("<!-- runs -->\n")
    done = run_script(out, tmp_path, "wake")
    assert done.returncode == 0, done.stderr
    assert "| ss_m40c_1v32_typ | 12.145 | 13.39 |" in out.read_text()
    assert "No row of wake is judged" in out.read_text()


@pytest.mark.parametrize("log", ["crossings_norun.log", "absent.log"])
def test_damaged_log_fails(log):
    with pytest.raises(crossings.TableError):
        crossings.read_log(CASES / log, "wake")


def test_unknown_bench_fails():
    with pytest.raises(crossings.TableError):
        crossings.bench_table("drift", {"tt": {"ppm_per_c": "1"}})


def test_missing_bench_fails(tmp_path):
    out = tmp_path / "crossings.md"
    out.write_text("<!-- runs -->\n")
    done = run_script(out, CASES, "wake", "loop")
    assert done.returncode != 0
    assert "Error" in done.stderr
    assert out.read_text() == "<!-- runs -->\n"


def test_output_without_marker_fails(tmp_path):
    out = tmp_path / "crossings.md"
    out.write_text("# Crossings\n")
    assert run_script(out, CASES, "wake").returncode != 0


def test_keep_without_the_section_fails(tmp_path):
    out = tmp_path / "crossings.md"
    out.write_text("<!-- runs -->\n")
    assert run_script(out, CASES, "wake").returncode == 0
    before = out.read_text()
    done = run_script("--keep", out, CASES, "trim")
    assert done.returncode != 0
    assert "no section for trim" in done.stderr
    assert out.read_text() == before
