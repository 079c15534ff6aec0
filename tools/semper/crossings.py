#!/usr/bin/env python3
# ==============================================================================
# crossings.py  Table of the crossing runs for doc/crossings.md
# ==============================================================================
# usage: python3 tools/semper/crossings.py [--keep] OUTPUT LOGS BENCH...
#
# LOGS holds crossings_BENCH.log, the output of `signoff sim` for each bench
# over the crossings. Each corner's figures, or the error that voided its run,
# are set out with one line for each corner, and signoff's own verdict on
# every row follows, so nothing is judged here. Runs at a row's `at` point
# (CORNER vdd=1.32) repeat a corner of the list and are left out. With --keep
# only the sections of the benches named are rewritten, and the others stay
# as the last run left them.

import re
import sys
from pathlib import Path

MARKER  = "<!-- runs -->"
MISSING = "no value"

# Figures shown for each bench, in this order; the rest stay in the log.
FIGURES = {
    "wake":    ["pd_us", "ramp_us", "inject_fires_pd", "inject_fires_ramp", "inject_na",
                "release_share", "idd_pd_na", "final_error_pct"],
    "loop":    ["pm_deg", "ugf_khz", "vref_op_mv"],
    "psrr":    ["db_10k", "db_1m", "db_min", "f_min_khz", "vref_op_mv"],
    "startup": ["started", "gate_ratio", "start_us"],
    "trim":    ["vref_untrimmed_mv", "vref_trimmed_mv", "code"],
}


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_log(path, bench):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} was not written")
    runs, verdicts = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("row "):
            verdicts.append(line)
            continue
        found = re.match(rf"{re.escape(bench)} (\S+)( mismatch)?: (.*)$", line)
        if not found:
            continue
        corner, text = found[1], found[3]
        pairs = re.findall(r"(\w+)=(\S+?)(?:,|$)", text)
        if pairs and re.fullmatch(r"(\w+=\S+,? ?)+", text.strip()):
            runs[corner] = dict(pairs)
        else:
            runs[corner] = text
    if not runs:
        raise TableError(f"{path} holds no run of bench {bench}")
    return runs, verdicts


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def bench_table(bench, runs):
    names = FIGURES.get(bench)
    if names is None:
        raise TableError(f"no figures are chosen for bench {bench}")
    lines = ["| corner | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 1)]
    errors = []
    for corner, run in runs.items():
        if isinstance(run, str):
            lines.append(f"| {corner} | " + " | ".join([MISSING] * len(names)) + " |")
            errors.append(f"- {corner}: {run}")
        else:
            lines.append(f"| {corner} | " + " | ".join(run.get(name, MISSING) for name in names) + " |")
    return lines, errors


def sections(text):
    found, name = {}, None
    for line in text.splitlines():
        heading = re.match(r"### (\w+)$", line)
        if heading:
            name = heading[1]
            found[name] = []
        if name is not None:
            found[name].append(line)
    return {name: "\n".join(lines).rstrip("\n") + "\n" for name, lines in found.items()}


def document(logs, benches):
    out = []
    for bench in benches:
        runs, verdicts = read_log(Path(logs, f"crossings_{bench}.log"), bench)
        lines, errors = bench_table(bench, runs)
        out += [f"### {bench}", "",
                f"The figures at each corner are listed below (runs in build/signoff/crossings.sim.{bench}/spec/{bench}/CORNER).", ""]
        out += lines + [""]
        if errors:
            out += ["These runs gave no value:", ""] + errors + [""]
        if verdicts:
            out += ["The verdict of signoff over these corners is quoted below.", "", "```"] + verdicts + ["```", ""]
        else:
            out += [f"No row of {bench} is judged at these corners without mismatch.", ""]
    return "\n".join(out)


def main(argv):
    keep = "--keep" in argv[1:2]
    argv = [argv[0]] + argv[1 + keep:]
    if len(argv) < 4:
        raise TableError("usage: crossings.py [--keep] OUTPUT LOGS BENCH...")
    output, logs, benches = argv[1], argv[2], argv[3:]
    path = Path(output)
    old = path.read_text() if path.is_file() else ""
    if MARKER not in old:
        raise TableError(f"{output} holds no '{MARKER}' marker to write after")
    head, runs = old.split(MARKER, 1)
    if keep:
        table = sections(runs)
        new = sections(document(logs, benches))
        missing = [bench for bench in benches if bench not in table]
        if missing:
            raise TableError(f"{output} holds no section for {', '.join(missing)} to replace")
        table.update(new)
        text = "\n".join(table.values())
    else:
        text = document(logs, benches)
    path.write_text(head + MARKER + "\n\n" + text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        print(f"Error: crossings table: {error}", file=sys.stderr)
        sys.exit(1)
