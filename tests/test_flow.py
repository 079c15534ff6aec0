# ==============================================================================
# test_flow.py  Readers of the ORFS metrics, DRC report and slack log
# ==============================================================================

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "flow"

sys.path.insert(0, str(REPO / "tools"))

from semper import flow  # noqa: E402


def run_folders(tmp_path, slack="slack_good.log", drc="drc_markers.lyrdb"):
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    shutil.copytree(CASES / "metrics", logs)
    reports.mkdir()
    shutil.copy(CASES / drc, reports / "6_drc.lyrdb")
    shutil.copy(CASES / slack, logs / "slack.log")
    return logs, reports, logs / "slack.log"


# ------------------------------------------------------------------------------
# Slack log
# ------------------------------------------------------------------------------

def test_slack_of_each_corner():
    slack = flow.read_slack(CASES / "slack_good.log")
    assert slack["slow"] == {"setup": 1.2577, "hold": 0.8334}
    assert slack["fast"] == {"setup": 1.6914, "hold": 0.6405}


@pytest.mark.parametrize("case", ["slack_one_corner.log", "slack_garbled.log", "slack_short.log",
                                  "slack_unconstrained.log", "slack_twice.log", "absent.log"])
def test_bad_slack_log_fails(case):
    with pytest.raises(flow.FlowError):
        flow.read_slack(CASES / case)


# ------------------------------------------------------------------------------
# Metrics
# ------------------------------------------------------------------------------

def test_metrics_read():
    values = flow.read_metrics(CASES / "metrics" / "5_2_route.json",
                               ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    assert values == {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}


@pytest.mark.parametrize("case", ["metrics_garbled.json", "metrics_text.json", "absent.json"])
def test_bad_metrics_fail(case):
    with pytest.raises(flow.FlowError):
        flow.read_metrics(CASES / case, ["detailedroute__route__drc_errors"])


def test_missing_metric_fails():
    with pytest.raises(flow.FlowError, match="no metric"):
        flow.read_metrics(CASES / "metrics" / "5_2_route.json", ["finish__timing__setup__ws"])


# ------------------------------------------------------------------------------
# KLayout report
# ------------------------------------------------------------------------------

def test_density_markers_apart():
    assert flow.read_drc(CASES / "drc_markers.lyrdb") == {"density": 2, "other": 1}


@pytest.mark.parametrize("case", ["drc_garbled.lyrdb", "drc_unknown_rule.lyrdb", "slack_good.log", "absent.lyrdb"])
def test_bad_drc_report_fails(case):
    with pytest.raises(flow.FlowError):
        flow.read_drc(CASES / case)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_a_run(tmp_path):
    values = flow.figures(*run_folders(tmp_path))

    # 3 route DRC, 1 antenna net, 2 max-cap and 1 KLayout marker; the global
    # route's antenna nets are repaired later and not counted.
    assert values["violations"] == 7
    assert values["route_drc"] == 3
    assert values["antenna_nets"] == 1
    assert values["drc_markers"] == 1
    assert values["density_markers"] == 2
    assert values["slack_slow_ns"] == 0.8334
    assert values["slack_fast_ns"] == 0.6405


def test_worst_slack_picks_setup_or_hold(tmp_path):
    # Setup is worst at fast and hold at slow here, the other way round from
    # the good case; the flow's own worst slack no longer agrees.
    logs, reports, slack = run_folders(tmp_path, slack="slack_reversed.log")
    with pytest.raises(flow.FlowError, match="differs"):
        flow.figures(logs, reports, slack)

    report = logs / "6_report.json"
    report.write_text(report.read_text().replace("1.2577", "0.41").replace("0.6405", "0.3"))
    values = flow.figures(logs, reports, slack)
    assert values["slack_slow_ns"] == 0.3
    assert values["slack_fast_ns"] == 0.41


def test_missing_stage_fails(tmp_path):
    logs, reports, slack = run_folders(tmp_path)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(flow.FlowError, match="no metrics file"):
        flow.figures(logs, reports, slack)


def test_missing_drc_report_fails(tmp_path):
    logs, reports, slack = run_folders(tmp_path)
    (reports / "6_drc.lyrdb").unlink()
    with pytest.raises(flow.FlowError, match="KLayout"):
        flow.figures(logs, reports, slack)


def test_missing_flow_fails(tmp_path, monkeypatch):
    specification = importlib.util.spec_from_file_location("flow_run", REPO / "benches" / "flow" / "run.py")
    flow_run = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(flow_run)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="no ORFS Makefile"):
        flow_run.run_flow(tmp_path, "1", ["finish"], tmp_path / "flow.log")
