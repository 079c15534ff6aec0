#!/usr/bin/env python3
# ==============================================================================
# logic.py  Logic bench and reset test in Icarus
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from semper import icarus, logic  # noqa: E402

BENCH     = ROOT / "benches" / "logic_tb.sv"
RTL       = ROOT / "rtl" / "sb_ctrl.sv"
TOP       = "logic_tb"
TIMEOUT_S = 600


def run(folder, model, rtl=RTL, defines=()):
    sources = [BENCH, *model, rtl]
    for source in sources:
        if not Path(source).is_file():
            raise logic.LogicError(f"no source {source}")

    compiled = Path(folder, "logic_tb.vvp")
    command = ["iverilog", "-g2012", "-s", TOP, *(f"-D{define}" for define in defines),
               "-o", str(compiled), *map(str, sources)]
    icarus.run(command, folder, "iverilog", TIMEOUT_S, logic.LogicError)
    text = icarus.run(["vvp", "-n", str(compiled)], folder, "vvp", TIMEOUT_S, logic.LogicError)
    return text, logic.read_output(text)


def bench():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise logic.LogicError("SIGNOFF_DIR is not a folder")
    model = sorted((ROOT / "model").glob("*.sv"))
    if not model:
        raise logic.LogicError("no model in model/")
    return run(folder, model)


if __name__ == "__main__":
    try:
        text, figures = bench()
    except logic.LogicError as error:
        print(f"Error: logic bench: {error}", file=sys.stderr)
        sys.exit(1)
    for line in text.splitlines():
        if line.startswith(tuple(logic.COUNTS.values())):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
