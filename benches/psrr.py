#!/usr/bin/env python3
# ==============================================================================
# psrr.py  Supply rejection at VREF, settled operating point
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, measure, ngspice, settle  # noqa: E402

# The stimulus rides on the macro's supply alone; the drivers keep a quiet
# rail of their own. psrr.txt holds the curve for the datasheet.
ANALYSIS = ["alter vsup acmag=1",
            "ac dec 20 100 10meg",
            "let rejection = -db(v(vref) / v(vsrc))",
            "meas ac rejection_10k find rejection at=10k",
            "meas ac rejection_1m  find rejection at=1meg",
            "let db_10k = rejection_10k",
            "let db_1m  = rejection_1m",
            "print db_10k db_1m",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata psrr.txt rejection"]


# The lowest rejection between the two judged points is printed with its
# frequency, because a dip can hide between them.
BAND_HZ  = (10e3, 1e6)


def figures():
    setup = harness.setup_from_environment()
    found = settle.solve(setup, "psrr at VREF, code 16", harness.MACRO_LINES, ANALYSIS, ["db_10k", "db_1m"])
    curve = ngspice.read_table(setup.folder / "psrr.txt", ["frequency", "rejection"])
    frequency, db = measure.lowest_in_band(curve["frequency"], curve["rejection"], *BAND_HZ)
    found.update({"db_min": db, "f_min_khz": frequency / 1e3})
    return found


if __name__ == "__main__":
    harness.report("psrr", figures)
