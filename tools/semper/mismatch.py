# ==============================================================================
# mismatch.py  Mismatch terms of VREF from device perturbations
# ==============================================================================

import dataclasses
import math
import re

from .measure import MeasureError


class MismatchError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Kit mismatch parameters
# ------------------------------------------------------------------------------

# The kit's MOS wrappers draw delvto with a sigma of delvto_mm / sqrt(W L) and
# factuo with factuo_mm / sqrt(W L), W and L in um, plus an absolute dw_mm on
# W and dl_mm on L (sg13g2_moslv_mismatch.lib and sg13g2_moshv_mismatch.lib,
# used by sg13g2_mos*_mod_mismatch.lib).
MOS_MODELS = {
    "sg13_lv_nmos": "sg13g2_lv_nmos",
    "sg13_lv_pmos": "sg13g2_lv_pmos",
    "sg13_hv_nmos": "sg13g2_hv_nmos",
    "sg13_hv_pmos": "sg13g2_hv_pmos",
}
MOS_FIELDS = ("delvto", "factuo", "dw", "dl")
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")


@dataclasses.dataclass(frozen=True)
class MosMismatch:
    delvto_v_um: float
    factuo_um: float
    dw_m: float
    dl_m: float


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise MismatchError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise MismatchError(f"{where}: {word} is not finite")
    return value


def read_mos_mismatch(text, prefix):
    found = {}
    for field in MOS_FIELDS:
        pattern = rf"(?im)^\s*\.param\s+{re.escape(prefix)}_{field}_mm\s*=\s*(\S+)\s*$"
        lines = re.findall(pattern, text)
        if len(lines) != 1:
            raise MismatchError(f"{prefix}_{field}_mm is defined {len(lines)} times, not once")
        found[field] = _number(lines[0], f"{prefix}_{field}_mm")
        if found[field] <= 0:
            raise MismatchError(f"{prefix}_{field}_mm = {found[field]:g} is not positive")
    return MosMismatch(found["delvto"], found["factuo"], found["dw"], found["dl"])


def mos_sigmas(kit, width_m, length_m):
    if not (width_m > 0 and length_m > 0):
        raise MismatchError(f"W = {width_m:g} m and L = {length_m:g} m must both be positive")
    area_um2 = width_m * length_m * 1e12
    return {"delvto": kit.delvto_v_um / math.sqrt(area_um2),
            "factuo": kit.factuo_um / math.sqrt(area_um2),
            "dw": kit.dw_m,
            "dl": kit.dl_m}


# ------------------------------------------------------------------------------
# Devices of the macro
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    model: str

    @property
    def inner(self):
        # Name of the compiled-model instance that the kit's wrapper holds.
        if self.model in MOS_MODELS:
            return f"n.{self.path}.n{self.model}"
        return f"n.{self.path}.nr1"


def _joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    blocks, name = {}, None
    for line in _joined_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise MismatchError(f"a .subckt line has no name: {line!r}")
            name = words[1].lower()
            if name in blocks:
                raise MismatchError(f"subcircuit {name} is defined twice")
            blocks[name] = []
        elif head == ".ends":
            name = None
        elif name is not None and head.startswith("x"):
            cell = [word.lower() for word in words[1:] if "=" not in word][-1]
            blocks[name].append((head, cell))
    return blocks


def devices(text, top, prefix):
    blocks = subcircuits(text)
    if top.lower() not in blocks:
        raise MismatchError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(cell, path):
        for instance, child in blocks[cell]:
            where = f"{path}.{instance}"
            if child in MOS_MODELS or child in RESISTOR_MODELS:
                found.append(Device(where, child))
            elif child in blocks:
                walk(child, where)

    walk(top.lower(), prefix)
    if not found:
        raise MismatchError(f"{top} holds no kit MOS or resistor")
    return found


# ------------------------------------------------------------------------------
# Groups and sums
# ------------------------------------------------------------------------------

def group_of(device, groups):
    for name, pattern in groups:
        if re.search(pattern, device.path):
            return name
    return None


def rss(values):
    values = list(values)
    for value in values:
        if not math.isfinite(value):
            raise MismatchError(f"{value} is not a finite term")
    return math.sqrt(sum(value * value for value in values))


def term(delta_v, baseline_v, limit_v):
    # One perturbation's change of VREF. A change larger than the limit means
    # the operating point moved to another state, not a small-signal step.
    if not (math.isfinite(delta_v) and math.isfinite(baseline_v)):
        raise MismatchError("VREF is not finite")
    step = delta_v - baseline_v
    if abs(step) > limit_v:
        raise MismatchError(f"VREF moved {step * 1e3:.3g} mV for one sigma, more than {limit_v * 1e3:g} mV")
    return step
