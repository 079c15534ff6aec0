#!/usr/bin/env python3
# ==============================================================================
# model_defaults.py  Model defaults from a model bench run
# ==============================================================================

import argparse
import re
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from semper import ngspice  # noqa: E402

DEFPARAM  = re.compile(r"\s*defparam\s+dut\.reference\.(\w+)\s*=\s*(\S+?)\s*;\s*")
PARAMETER = re.compile(r"(?P<head>\s*parameter\s+real\s+(?P<name>\w+)\s*=\s*)(?P<value>[^,\s/]+)"
                       r"(?P<comma>,?)(?P<gap>\s*)(?P<comment>//.*)?")
SOURCE    = re.compile(r"\s*// Defaults:")
COMMIT    = re.compile(r"[0-9a-f]{7,40}")
CORNER    = re.compile(r"\w+")
WIDTH     = 80


class DefaultsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def read_parameters(path):
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.strip().startswith("//"):
            continue
        match = DEFPARAM.fullmatch(line)
        if not match:
            raise DefaultsError(f"{path}:{number}: not a defparam line of dut.reference: {line.strip()}")
        name, word = match.groups()
        if name in found:
            raise DefaultsError(f"{path}:{number}: {name} is given twice")
        try:
            found[name] = ngspice.number(word, f"{path}:{number}: the value of {name}")
        except ngspice.SimulationError as error:
            raise DefaultsError(str(error)) from None
    if not found:
        raise DefaultsError(f"{path} holds no defparam line")
    return found


# ------------------------------------------------------------------------------
# Module text
# ------------------------------------------------------------------------------

def literal(value):
    # Seven digits, as the defaults were first written. A whole number keeps
    # its point so that it reads as a real.
    word = f"{value:.7g}"
    return word if re.search(r"[.e]", word) else word + ".0"


def parameter_block(lines, path):
    starts = [index for index, line in enumerate(lines) if re.match(r"\s*module\s+\w+\s*#\s*\(", line)]
    if len(starts) != 1:
        raise DefaultsError(f"{path} holds {len(starts)} modules with a parameter list, not one")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"\s*\)\s*\(", lines[index]):
            return starts[0] + 1, index
    raise DefaultsError(f"{path}: the parameter list of the module is not closed")


def source_lines(corner, commit):
    text = (f"Defaults: from the model bench at {corner} (commit {commit}), written by "
            "tools/semper/model_defaults.py.")
    return textwrap.wrap(text, width=WIDTH, initial_indent="  // ", subsequent_indent="  // ")


def rewrite(text, values, corner, commit):
    if not CORNER.fullmatch(corner):
        raise DefaultsError(f"the corner is not a single word: {corner!r}")
    if not COMMIT.fullmatch(commit):
        raise DefaultsError(f"the commit is not an abbreviated hash: {commit!r}")
    lines = text.splitlines()
    first, last = parameter_block(lines, "the module")

    # parameter lines
    seen = set()
    for index in range(first, last):
        if not re.match(r"\s*parameter\b", lines[index]):
            continue
        match = PARAMETER.fullmatch(lines[index])
        if not match:
            raise DefaultsError(f"not a real parameter with a value: {lines[index].strip()}")
        name = match["name"]
        if name in seen:
            raise DefaultsError(f"the module gives {name} twice")
        seen.add(name)
        if name not in values:
            raise DefaultsError(f"{name} of the module is missing from the parameter file")
        field = literal(values[name]) + match["comma"]
        if match["comment"]:
            # The comment stays in its column unless the value runs into it.
            width = len(match["value"]) + len(match["comma"]) + len(match["gap"])
            field = field.ljust(width - 1) + " " + match["comment"]
        lines[index] = match["head"] + field
    missing = [name for name in values if name not in seen]
    if missing:
        raise DefaultsError(f"the module has no parameter {', '.join(missing)}")

    # note of the source
    starts = [index for index in range(first, last) if SOURCE.match(lines[index])]
    if len(starts) != 1:
        raise DefaultsError(f"the parameter list holds {len(starts)} comments starting 'Defaults:', not one")
    end = starts[0] + 1
    while end < last and lines[end].strip().startswith("//"):
        end += 1
    lines[starts[0]:end] = source_lines(corner, commit)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="model_defaults.py",
                                     description="Write the defaults of sb_reference from a model bench run.")
    parser.add_argument("params", type=Path, help="semper_bias_params.svh of the model bench run")
    parser.add_argument("module", type=Path, help="sb_reference.sv, rewritten in place")
    parser.add_argument("--corner", required=True, help="corner of the run")
    parser.add_argument("--commit", required=True, help="commit of the run")
    arguments = parser.parse_args(argv)
    try:
        values = read_parameters(arguments.params)
        text = rewrite(arguments.module.read_text(), values, arguments.corner, arguments.commit)
    except (DefaultsError, OSError) as error:
        print(f"model_defaults.py: {error}", file=sys.stderr)
        return 1
    arguments.module.write_text(text)
    print(f"{arguments.module}: {len(values)} defaults from {arguments.params}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
