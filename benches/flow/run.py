#!/usr/bin/env python3
# ==============================================================================
# run.py  Stock ORFS flow of sb_ctrl
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

from semper import flow  # noqa: E402

HERE     = ROOT / "benches" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN   = "sb_ctrl"
VARIANT  = "base"


def run_flow(work, cores, targets, log):
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise flow.FlowError(f"no ORFS Makefile in FLOW_HOME ({flow_home or 'unset'})")

    command = ["make", "-f", str(makefile),
               f"DESIGN_CONFIG={HERE / 'config.mk'}",
               f"WORK_HOME={work}",
               f"PROJECT_ROOT={ROOT}",
               f"NUM_CORES={cores}",
               *targets]
    with open(log, "a") as stream:
        stream.write("$ " + " ".join(command) + "\n")
        stream.flush()
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise flow.FlowError(f"make {' '.join(targets)} exited {result.returncode}\n" + "\n".join(tail))


def figures():
    directory = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not directory.is_dir() or not os.environ.get("SIGNOFF_DIR"):
        raise flow.FlowError("SIGNOFF_DIR is not a folder")
    cores = os.environ.get("NUM_CORES", "2")

    # Nothing of an earlier run may be reused.
    work = directory / "orfs"
    if work.exists():
        subprocess.run(["rm", "-rf", str(work)], check=True)
    work.mkdir()
    log = directory / "flow.log"
    log.write_text("")

    run_flow(work, cores, ["finish"], log)
    run_flow(work, cores, ["drc"], log)
    run_flow(work, cores, ["run", f"RUN_SCRIPT={HERE / 'slack.tcl'}", "RUN_LOG_NAME_STEM=slack"], log)

    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    return flow.figures(logs, reports, logs / "slack.log")


if __name__ == "__main__":
    try:
        values = figures()
    except flow.FlowError as error:
        print(f"Error: flow bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
