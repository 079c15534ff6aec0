#!/usr/bin/env python3
# ==============================================================================
# drift.py  Box-method drift after trim, -40 to 85 C
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, measure, ngspice  # noqa: E402


def main():
    setup = harness.setup_from_environment()
    supply = harness.corner_vdd()
    search = harness.trim_search(setup)
    sweep = harness.drift_sweep(setup, search, supply)
    figures = {
        "ppm_per_c": measure.box_drift_ppm(sweep.temps, sweep.vrefs),
        "error_mv":  measure.largest_deviation(sweep.vrefs, harness.TARGET_V) * 1e3,
        "code":      search.code,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main()
    except (harness.BenchError, measure.MeasureError, ngspice.SimulationError) as error:
        print(f"Error: drift bench: {error}", file=sys.stderr)
        sys.exit(1)
