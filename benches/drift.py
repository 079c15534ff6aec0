#!/usr/bin/env python3
# ==============================================================================
# drift.py  Box-method drift after trim, -40 to 85 C
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, measure  # noqa: E402


def figures():
    setup = harness.setup_from_environment()
    supply = harness.corner_vdd()
    search = harness.trim_search(setup)
    sweep = harness.drift_sweep(setup, search, supply)
    return {
        "ppm_per_c": measure.box_drift_ppm(sweep.temps, sweep.vrefs),
        "error_mv":  measure.largest_deviation(sweep.vrefs, harness.TARGET_V) * 1e3,
        "code":      search.code,
    }


if __name__ == "__main__":
    harness.report("drift", figures)
