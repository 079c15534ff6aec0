# ==============================================================================
# flow.py  Figures of the stock ORFS run on sb_ctrl
# ==============================================================================

import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")

# Metrics that the flow itself counts as violations, by stage file.
VIOLATION_METRICS = {
    "3_5_place_dp.json": ["detailedplace__design__violations"],
    "5_1_grt.json":      ["globalroute__design__violations"],
    "5_2_route.json":    ["detailedroute__route__drc_errors",
                          "detailedroute__antenna__violating__nets"],
    "6_report.json":     ["finish__timing__drv__max_slew",
                          "finish__timing__drv__max_cap",
                          "finish__timing__drv__max_fanout",
                          "finish__timing__drv__setup_violation_count",
                          "finish__timing__drv__hold_violation_count"],
}

FINAL_SETUP_METRIC = "finish__timing__setup__ws"
FINAL_HOLD_METRIC  = "finish__timing__hold__ws"

# The slack script formats to 0.1 ps, the metrics to about 1 fs.
SAME_SLACK_NS = 1e-3

# OpenSTA gives 1e30 for a corner with no constrained path.
UNCONSTRAINED_NS = 1e3

SLACK_LINE = re.compile(
    r"^slack (?P<corner>\S+) setup (?P<setup>\S+) hold (?P<hold>\S+)\s*$")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} is not finite")
    return value


def read_metrics(path, keys):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"no metrics file {path}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path}: no metric {key}")
        values[key] = number(metrics[key], f"{path}: {key}")
    return values


def read_slack(path):
    # Worst setup and hold slack of each corner, from the slack script's log.
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no slack log {path}")
    slack = {}
    for line in path.read_text().splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{path}: unparsed line '{line}'")
        corner = match["corner"]
        if corner in slack:
            raise FlowError(f"{path}: corner {corner} reported twice")
        setup = number(match["setup"], f"{path}: {corner} setup")
        hold = number(match["hold"], f"{path}: {corner} hold")
        for kind, value in (("setup", setup), ("hold", hold)):
            if abs(value) >= UNCONSTRAINED_NS:
                raise FlowError(f"{path}: {corner} {kind} slack {value:g} ns, no constrained path")
        slack[corner] = {"setup": setup, "hold": hold}
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for corner {', '.join(missing)}")
    return slack


def read_drc(path):
    # Markers of the flow's KLayout deck, split into density rules and the
    # rest. A rule counts as density when its description says density or
    # coverage, which are the kit's global fill rules.
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no KLayout DRC report {path}")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: unreadable report ({error})") from None
    if database.tag != "report-database" or database.find("categories") is None \
            or database.find("items") is None:
        raise FlowError(f"{path}: not a KLayout report database")

    density_rules = set()
    known_rules = set()
    for category in database.iter("category"):
        name = category.findtext("name")
        if name is None:
            continue
        known_rules.add(name)
        description = (category.findtext("description") or "").lower()
        if "density" in description or "coverage" in description:
            density_rules.add(name)

    counts = {"density": 0, "other": 0}
    for item in database.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in known_rules:
            raise FlowError(f"{path}: marker of unknown rule '{rule}'")
        counts["density" if rule in density_rules else "other"] += 1
    return counts


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(logs, reports, slack_log):
    logs = Path(logs)
    reports = Path(reports)

    counted = {}
    for stage, keys in VIOLATION_METRICS.items():
        counted.update(read_metrics(logs / stage, keys))
    drc = read_drc(reports / "6_drc.lyrdb")
    slack = read_slack(slack_log)

    # The slack script must see the flow's own final timing.
    final = read_metrics(logs / "6_report.json", [FINAL_SETUP_METRIC, FINAL_HOLD_METRIC])
    for kind, key in (("setup", FINAL_SETUP_METRIC), ("hold", FINAL_HOLD_METRIC)):
        worst = min(slack[corner][kind] for corner in CORNERS)
        if abs(worst - final[key]) > SAME_SLACK_NS:
            raise FlowError(f"worst {kind} slack {worst:g} ns differs from the flow's {key} {final[key]:g} ns")

    return {
        "violations":      sum(counted.values()) + drc["other"],
        "route_drc":       counted["detailedroute__route__drc_errors"],
        "antenna_nets":    counted["detailedroute__antenna__violating__nets"],
        "drc_markers":     drc["other"],
        "density_markers": drc["density"],
        "slack_slow_ns":   min(slack["slow"].values()),
        "slack_fast_ns":   min(slack["fast"].values()),
        "setup_slow_ns":   slack["slow"]["setup"],
        "hold_fast_ns":    slack["fast"]["hold"],
    }
