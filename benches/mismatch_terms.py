#!/usr/bin/env python3
# ==============================================================================
# mismatch_terms.py  Mismatch terms of untrimmed VREF at code 16
# ==============================================================================
# It reads devices inside the core by name, which only the schematic keeps:
#     signoff sim --schematic signoff/semper_bias.toml mismatch_terms --corner C

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, mismatch, ngspice, settle  # noqa: E402

MODELS    = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_FILES = {"sg13g2_lv": "sg13g2_moslv_mismatch.lib", "sg13g2_hv": "sg13g2_moshv_mismatch.lib"}
TOP       = "semper_bias_open"
PREFIX    = "xdut.xopen"

# The control logic only switches rails, so its devices are left out.
SKIPPED   = ("xctrl",)

# A one-sigma step of one device that moves VREF further than this has
# moved the operating point to another state.
STEP_LIMIT_V = 30e-3
VREF_WINDOW_V = (0.558, 0.652)

# First match wins, so each catch-all of a block follows its named groups.
GROUPS = [
    ("ota_pair",    r"\.xota\.xmi[ab]$"),
    ("ota_load",    r"\.xota\.x[mr](la2?|lb2?|u2?|su2?)$"),
    ("ota_output",  r"\.xota\."),
    ("mirror_ab",   r"\.xmir\.xmp[ab]$"),
    ("mirror_out",  r"\.xmir\.xm"),
    ("pair",        r"\.xcore\.xm(1[a-z]*|2)$"),
    ("shift_sink",  r"\.xcore\.xmk[0-9m]$"),
    ("shift_source", r"\.xcore\.xms[0-9m]$"),
    ("shift_res",   r"\.xcore\.xrl[0-9]$"),
    ("replica_tl",  r"\.xcore\."),
    ("r_core",      r"\.xmir\.xr"),
    ("r6",          r"\.xtrim\.xr"),
    ("trim_switch", r"\.xtrim\."),
    ("startup",     r"\.xstart\."),
]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The steps are solved from the state of a wake of the bench's own, which
# runs at the corner's supply and temperature, so the corner must be the
# trim point.
def base_deck(setup, title, state):
    levels = {bit: f"dc {level:.6g}" for bit, level in
              harness.code_levels(harness.MIDDLE_CODE, harness.TRIM_SUPPLY_V).items()}
    lines = harness.circuit(setup, title, harness.TRIM_SUPPLY_V, f"dc {harness.TRIM_SUPPLY_V:.6g}", levels)
    return lines + state.nodesets


def trim_point_state(setup):
    if harness.corner_vdd() != harness.TRIM_SUPPLY_V or harness.corner_temp() != harness.TRIM_TEMP_C:
        raise harness.BenchError("mismatch_terms runs at a corner of 27 C and 1.2 V only")
    return settle.wake(setup, "semper_bias mismatch terms", harness.MACRO_LINES)


def geometry(setup, parts, state):
    lines = base_deck(setup, "semper_bias mismatch terms, geometry", state)
    lines += [".control", "op", "let vref_op = v(vref)", "print vref_op"]
    for index, device in enumerate(parts):
        if device.model in mismatch.MOS_MODELS:
            lines += [f"let w{index} = @{device.inner}[w]", f"print w{index}",
                      f"let l{index} = @{device.inner}[l]", f"print l{index}"]
    lines += [".endc", ".end"]
    text = ngspice.run("\n".join(lines) + "\n", setup.folder, "geometry", harness.TIMEOUT_S)
    names = ["vref_op"]
    for index, device in enumerate(parts):
        if device.model in mismatch.MOS_MODELS:
            names += [f"w{index}", f"l{index}"]
    return ngspice.read_values(text, names)


def steps(index, device, sigmas, sizes):
    # Each step sets one parameter to one sigma, solves, and puts it back.
    inner = f"@{device.inner}"
    if device.model in mismatch.MOS_MODELS:
        width, length = sizes[f"w{index}"], sizes[f"l{index}"]
        cases = [("vt", f"{inner}[delvto] = {sigmas['delvto']:.6e}", f"{inner}[delvto] = 0"),
                 ("beta", f"{inner}[factuo] = {1 + sigmas['factuo']:.9f}", f"{inner}[factuo] = 1"),
                 ("w", f"{inner}[w] = {width + sigmas['dw']:.9e}", f"{inner}[w] = {width:.9e}"),
                 ("l", f"{inner}[l] = {length + sigmas['dl']:.9e}", f"{inner}[l] = {length:.9e}")]
        lines = []
        for name, change, back in cases:
            lines += [f"alter {change}", "op", f"let d{index}_{name} = v(vref)", f"print d{index}_{name}",
                      f"alter {back}"]
        return lines, [f"d{index}_{name}" for name, _, _ in cases]

    # The resistor model applies its own local sigmas once sw_mman is set.
    lines = [f"alter {inner}[nsmm_rsh] = 0", f"alter {inner}[nsmm_w] = 0", f"alter {inner}[nsmm_l] = 0",
             f"alter {inner}[sw_mman] = 1"]
    names = []
    for name in ("rsh", "w", "l"):
        lines += [f"alter {inner}[nsmm_{name}] = 1", "op", f"let d{index}_{name} = v(vref)",
                  f"print d{index}_{name}", f"alter {inner}[nsmm_{name}] = 0"]
        names.append(f"d{index}_{name}")
    lines += [f"alter {inner}[sw_mman] = 0",
              f"alter {inner}[nsmm_rsh] = 1", f"alter {inner}[nsmm_w] = 1", f"alter {inner}[nsmm_l] = 1"]
    return lines, names


def perturb(setup, parts, sigmas, sizes, state):
    lines = base_deck(setup, "semper_bias mismatch terms, perturbations", state)
    lines += [".control", "op", "let vref_base = v(vref)", "print vref_base"]
    names = {}
    for index, device in enumerate(parts):
        block, found = steps(index, device, sigmas.get(index), sizes)
        lines += block
        names[index] = found
    lines += ["op", "let vref_again = v(vref)", "print vref_again", ".endc", ".end"]
    text = ngspice.run("\n".join(lines) + "\n", setup.folder, "perturb", harness.TIMEOUT_S * 2)
    wanted = ["vref_base", "vref_again"] + [name for found in names.values() for name in found]
    return ngspice.read_values(text, wanted), names


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def kit_mismatch():
    folder = Path(harness._required("PDK_ROOT"), MODELS)
    texts = {family: harness._existing(folder / name, "the kit's mismatch file").read_text()
             for family, name in KIT_FILES.items()}
    return {model: mismatch.read_mos_mismatch(texts[prefix.rsplit("_", 1)[0]], prefix)
            for model, prefix in mismatch.MOS_MODELS.items()}


def figures():
    setup = harness.setup_from_environment()
    text = setup.netlist.read_text(errors="replace") + "\n" + (setup.root / harness.TOP_CELL).read_text()
    parts = [device for device in mismatch.devices(text, TOP, PREFIX)
             if device.path.split(".")[2] not in SKIPPED]
    kit = kit_mismatch()

    state = trim_point_state(setup)
    sizes = geometry(setup, parts, state)
    if not VREF_WINDOW_V[0] <= sizes["vref_op"] <= VREF_WINDOW_V[1]:
        raise harness.BenchError(f"the operating point has VREF = {sizes['vref_op'] * 1e3:.1f} mV, not the running state")
    if abs(sizes["vref_op"] / state.vref_v - 1) > settle.VREF_FRACTION:
        raise harness.BenchError(f"the operating point has VREF = {sizes['vref_op'] * 1e3:.2f} mV against "
                                 f"{state.vref_v * 1e3:.2f} mV settled, so it is another state")
    sigmas = {index: mismatch.mos_sigmas(kit[device.model], sizes[f"w{index}"], sizes[f"l{index}"])
              for index, device in enumerate(parts) if device.model in mismatch.MOS_MODELS}

    values, names = perturb(setup, parts, sigmas, sizes, state)
    base = values["vref_base"]
    if abs(values["vref_again"] - base) > 1e-6:
        raise harness.BenchError("VREF did not return to its value after the perturbations")

    by_group, rows = {name: [] for name, _ in GROUPS}, []
    for index, device in enumerate(parts):
        group = mismatch.group_of(device, GROUPS)
        if group is None:
            raise harness.BenchError(f"{device.path} belongs to no group")
        found = [mismatch.term(values[name], base, STEP_LIMIT_V) for name in names[index]]
        by_group[group] += found
        if index in sigmas:
            area = sizes[f"w{index}"] * sizes[f"l{index}"] * 1e12
            kit_sigmas = f"{area:9.1f} {sigmas[index]['delvto'] * 1e3:8.3f} {sigmas[index]['factuo'] * 1e2:8.4f}"
        else:
            kit_sigmas = f"{'-':>9s} {'-':>8s} {'-':>8s}"
        rows.append(f"{device.path:36s} {group:12s} {kit_sigmas} " + " ".join(f"{step * 1e3:+9.4f}" for step in found))
    (setup.folder / "terms.txt").write_text(
        "device                               group        area_um2 svt_mv  sbeta_pct "
        "VREF step at one sigma (mV): vt beta w l, or rsh w l\n" + "\n".join(rows) + "\n")

    result = {"vref_op_mv": base * 1e3}
    for group, found in by_group.items():
        if not found:
            raise harness.BenchError(f"group {group} holds no device")
        result[f"sigma_{group}_mv"] = mismatch.rss(found) * 1e3
    result["sigma_rss_mv"] = mismatch.rss(step for found in by_group.values() for step in found) * 1e3
    return result


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    harness.report("mismatch_terms", figures)
