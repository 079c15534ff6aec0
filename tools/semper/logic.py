# ==============================================================================
# logic.py  Counts and figures of the Icarus logic bench
# ==============================================================================

import math
import re

COUNTS = {"failures": "failed: ", "unknown_outputs": "unknown: "}

FIGURE_LINE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)$")


class LogicError(Exception):
    pass


def read_output(text):
    # Every 'name = value' line is a figure; the two counts must be present,
    # whole and equal to the lines that list each failure and unknown bit.
    figures = {}
    listed = {name: 0 for name in COUNTS}
    for line in text.splitlines():
        line = line.rstrip()
        for name, prefix in COUNTS.items():
            if line.startswith(prefix):
                listed[name] += 1
        if " = " not in line:
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise LogicError(f"unparsed line '{line}'")
        name = match["name"]
        if name in figures:
            raise LogicError(f"{name} printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise LogicError(f"{name}: '{match['value']}' is not a number") from None
        if not math.isfinite(value):
            raise LogicError(f"{name}: {match['value']} is not finite")
        figures[name] = value

    for name in COUNTS:
        if name not in figures:
            raise LogicError(f"no {name} line")
        count = figures[name]
        if count < 0 or count != int(count):
            raise LogicError(f"{name} = {count:g} is not a count")
        if count != listed[name]:
            raise LogicError(f"{name} = {count:g} but {listed[name]} lines list them")
    return figures
