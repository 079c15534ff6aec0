#!/usr/bin/env python3
# ==============================================================================
# noise.py  Output noise of VREF at the settled operating point
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, settle  # noqa: E402

# KLU gives wrong .noise results, so the solver is pinned to Sparse.
EXTRA = [".options sparse"]

# The settled deck's supply has no AC value, and .noise needs one on its
# input source even though the output noise does not depend on it.
ANALYSIS = [
    "alter vsup acmag=1",

    # density at 1 kHz
    "noise v(vref) vsup lin 1 1k 1k",
    "let density_1k_nv = 1e9 * onoise_spectrum",
    "print density_1k_nv",

    # 0.1 to 10 Hz
    "noise v(vref) vsup dec 20 0.1 10",
    "let noise_lf_uv = 1e6 * onoise_total",
    "print noise_lf_uv",

    # 10 Hz to 100 kHz
    "noise v(vref) vsup dec 20 10 100k",
    "let noise_wide_uv = 1e6 * onoise_total",
    "print noise_wide_uv"]


def figures():
    setup = harness.setup_from_environment()
    return settle.solve(setup, "noise at VREF, code 16", harness.MACRO_LINES, ANALYSIS,
                        ["density_1k_nv", "noise_lf_uv", "noise_wide_uv"], extra=EXTRA)


if __name__ == "__main__":
    harness.report("noise", figures)
