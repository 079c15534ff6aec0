#!/usr/bin/env python3
# ==============================================================================
# trim.py  Trim insertion at 27 C and 1.2 V
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import harness, measure  # noqa: E402


def figures():
    setup = harness.setup_from_environment()
    search = harness.trim_search(setup)
    return {
        "vref_untrimmed_mv": search.vrefs[harness.MIDDLE_CODE] * 1e3,
        "vref_trimmed_mv":   search.vrefs[search.code] * 1e3,
        "code":              search.code,
        "step_max_lsb":      measure.step_max_lsb(search.vrefs, harness.MIDDLE_CODE),
    }


if __name__ == "__main__":
    harness.report("trim", figures)
