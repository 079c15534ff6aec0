# ==============================================================================
# skew.py  One device flavour moved to another corner
# ==============================================================================

import re

from .measure import MeasureError


class SkewError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Kit corner files
# ------------------------------------------------------------------------------

def process_of(header, library):
    # The corner header names the section of each kit corner file it loads.
    found = re.findall(rf"(?im)^\s*\.lib\s+\S*{re.escape(library)}\s+mos_(\w+)\s*$", header)
    if len(found) != 1:
        raise SkewError(f"the header loads {library} {len(found)} times, not once")
    return found[0].lower()


def section_parameters(text, section, prefix):
    # The .param lines of one flavour inside one .LIB section.
    lines, inside, seen = [], False, False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            if seen:
                raise SkewError(f"section {section} is defined twice")
            inside = seen = True
        elif words and words[0].lower() == ".endl":
            inside = False
        elif inside and re.match(rf"(?i)^\s*\.param\s+{re.escape(prefix)}_\w+\s*=\s*\S+\s*$", line):
            lines.append(line.strip())
    if not seen:
        raise SkewError(f"no section {section}")
    if not lines:
        raise SkewError(f"section {section} sets no parameter of {prefix}")
    return lines


def renamed(text, old, new):
    # Whole-word rename, so that sg13g2_lv_pmos_ctl follows sg13g2_lv_pmos but
    # sg13g2_lv_pmosx is left alone.
    result, count = re.subn(rf"\b{re.escape(old)}(?=_|\b)", new, text)
    if count == 0:
        raise SkewError(f"{old} does not occur")
    return result


def wrapper(mod_text, cell):
    found = re.findall(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", mod_text)
    if len(found) != 1:
        raise SkewError(f"the model file defines {cell} {len(found)} times, not once")
    return found[0]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def retarget(netlist, cells, old, new):
    # Instances of model old inside the named subcircuits take model new.
    out, cell, count = [], None, 0
    wanted = {name.lower() for name in cells}
    for line in netlist.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            cell = words[1].lower()
        elif head == ".ends":
            cell = None
        elif cell in wanted and head.startswith("x"):
            line, found = re.subn(rf"(?<=\s){re.escape(old)}(?=\s|$)", new, line)
            count += found
        out.append(line)
    if count == 0:
        raise SkewError(f"no instance of {old} in {', '.join(sorted(wanted))}")
    return "\n".join(out) + "\n", count
