#!/usr/bin/env python3
# ==============================================================================
# nodeset.py  Writes benches/nodeset.inc from a settled enabled transient
# ==============================================================================
# usage: python3 tools/semper/nodeset.py RUN_DECK [HIGH_DECK] OUTPUT [--typical DECK]
#
# RUN_DECK is the deck that `signoff sim` left for the wake bench at one corner
# (build/signoff/semper_bias.sim.wake/spec/wake/CORNER/run.sp): the kit's
# models, the cells and the wake deck's circuit. Its circuit is run again with
# PD low for 40 us, which the start-up needs to bring the core up at every
# corner, and the value of every node of the macro at the end of that
# transient becomes a .nodeset line. Nodes above 0.42 VDD are written as their
# drop below {vdd}, so that one file serves every supply.
#
# HIGH_DECK is the same corner's deck at another supply. Where it is given, a
# node hangs from VDD when it moves by more than half the supply step between
# the two runs, and from ground otherwise. Core nodes a and b sit at 0.45 VDD
# at the slow corner; split by level, they were written as drops, which put
# Newton above the OTA's input range at 1.32 V.
#
# DECK after --typical is the wake deck at the typical corner, which gives the
# level of the core's loop nodes. At the slow corner a and b sit near the top
# of the OTA's input range, and from there Newton fell to the zero-current
# state at ff and 85 C.

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from semper import ngspice  # noqa: E402

SETTLE_S   = 40e-6
STEP_S     = 50e-9
PREFIX     = "xdut."
RECORD     = "nodes.txt"
DIGITS     = 4
UPPER      = 0.42      # of VDD: nodes above, the mirror gate among them, hang from VDD
FOLLOW     = 0.5       # of the supply step: nodes that move more hang from VDD
# An extracted block names its devices X0, X1 and so on and its unnamed nets
# net_..., and the next extraction numbers them afresh: hints on such nodes
# would go stale, so they are left out. No schematic instance is named so.
EXTRACTED  = re.compile(r"\.(x\d+|net_[^.]*)(\.|$)")
USAGE      = "usage: nodeset.py RUN_DECK [HIGH_DECK] OUTPUT [--typical DECK]"
CORE_LOOP  = tuple(f"{PREFIX}xopen.{node}" for node in ("a", "b", "d1", "s", "r4", "r5"))


def control(record):
    return "\n".join([
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "option method=gear reltol=1e-4",
        f"tran {STEP_S:g} {SETTLE_S:g} 0 {STEP_S:g}",
        f"wrdata {record} all",
        ".endc",
        ".end",
        ""])


def circuit(run_deck):
    text = Path(run_deck).read_text()
    if ".control" not in text:
        raise ngspice.SimulationError(f"{run_deck} holds no .control block to replace")
    return text[:text.index(".control")]


def final_nodes(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ngspice.SimulationError(f"{path} holds no data")
    names, last = rows[0], rows[-1]
    if len(names) != len(last):
        raise ngspice.SimulationError(f"{path}: {len(last)} values for {len(names)} columns")
    nodes = {}
    for name, word in zip(names, last):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        # Currents written as i(...) and device values (@...) fail the prefix;
        # a branch current or a device's internal node carries a '#'.
        if not name.startswith(PREFIX) or "#" in name or EXTRACTED.search(name):
            continue
        nodes[name] = ngspice.number(word, f"{path}: {name}")
    if not nodes:
        raise ngspice.SimulationError(f"{path}: no node of {PREFIX}* was written")
    return nodes


def hangs_from_vdd(name, value, vdd, high, vdd_high):
    if high is None:
        return value > UPPER * vdd
    if name not in high:
        raise ngspice.SimulationError(f"{name} is missing from the run at {vdd_high:g} V")
    return (high[name] - value) > FOLLOW * (vdd_high - vdd)


def nodeset_lines(nodes, vdd, high=None, vdd_high=None, typical=None):
    if high is not None and not vdd_high > vdd:
        raise ngspice.SimulationError(f"the second run must be at a higher supply than {vdd:g} V")
    lines = []
    for name in sorted(nodes):
        value = nodes[name]
        from_vdd = hangs_from_vdd(name, value, vdd, high, vdd_high)
        if typical is not None and name in CORE_LOOP:
            if name not in typical:
                raise ngspice.SimulationError(f"{name} is missing from the run at the typical corner")
            if from_vdd:
                raise ngspice.SimulationError(f"{name} follows the supply, so its level cannot come from another run")
            value = typical[name]
        if from_vdd:
            lines.append(f".nodeset v({name})={{vdd-{vdd - value:.{DIGITS}f}}}")
        else:
            lines.append(f".nodeset v({name})={value:.{DIGITS}f}")
    return lines


def supply(text):
    for line in text.splitlines():
        words = line.lower().replace("=", " ").split()
        if words[:2] == [".param", "vdd"] and len(words) == 3:
            return ngspice.number(words[2], "vdd of the run deck")
    raise ngspice.SimulationError("the run deck sets no .param vdd")


def settled(run_deck):
    body = circuit(run_deck)
    folder = run_deck.parent
    ngspice.run(body + control(RECORD), folder, "nodeset_source", timeout_s=600)
    return final_nodes(folder / RECORD), supply(body)


def main(argv):
    typical_deck = None
    if "--typical" in argv:
        index = argv.index("--typical")
        if index + 1 >= len(argv):
            raise SystemExit(USAGE)
        typical_deck = Path(argv[index + 1])
        argv = argv[:index] + argv[index + 2:]
    if len(argv) not in (3, 4):
        raise SystemExit(USAGE)
    run_deck, output = Path(argv[1]), Path(argv[-1])
    nodes, vdd = settled(run_deck)
    high, vdd_high = settled(Path(argv[2])) if len(argv) == 4 else (None, None)
    typical = settled(typical_deck)[0] if typical_deck else None
    lines = nodeset_lines(nodes, vdd, high, vdd_high, typical)
    corner = run_deck.parent.name
    header = [
        "* " + "=" * 78,
        "* nodeset.inc  Operating-point hints for the DC and AC benches",
        "* " + "=" * 78,
        "* Generated by tools/semper/nodeset.py (make nodeset); do not edit by hand.",
        "* Every node of the macro at the end of a 40 us enabled transient of the",
        f"* wake deck at {corner}, code 31, but those that an extraction numbers.",
        "* The core also has a zero-current state, and Newton started from zero or",
        "* from a point only near the slow corner's stalls there, so every DC and AC",
        "* bench starts from this point. Nodes that follow the supply are given as",
        "* their drop below it.",
    ]
    if typical_deck:
        header += ["* The core's loop nodes (a, b, d1, s, r4 and r5) take their level from the",
                   f"* same transient at {typical_deck.parent.name}."]
    output.write_text("\n".join(header + lines) + "\n")
    print(f"{output}: {len(lines)} nodes from {run_deck}")


if __name__ == "__main__":
    main(sys.argv)
