#!/usr/bin/env python3
# ==============================================================================
# wake_post.py  Wake and power-down figures from the wake record
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from semper import measure, ngspice  # noqa: E402
from semper.wake import FINAL_SPAN, PD_FALL, PD_RISE, RAMP_START, RECORD_END, settling  # noqa: E402

# ------------------------------------------------------------------------------
# Injector shares
# ------------------------------------------------------------------------------
RELEASE_SHARE = 0.1
FIRE_SHARE    = 0.5
REARM_SHARE   = 0.1

# Currents are in A. idd is positive into the macro's VDD pin (the deck writes
# -i(vsup)), inject positive into the core, branch the mirror's leg into b,
# positive into the core.
RECORD        = "wake.txt"
COLUMNS       = ("time", "v(vref)", "idd", "inject", "branch")
DC_RECORD     = "wake_dc.txt"


def figures(record, vref_dc):
    time, vref = record["time"], record["v(vref)"]
    idd, inject, branch = record["idd"], record["inject"], record["branch"]

    # Final values and settling
    settled = settling(time, vref)
    ramp_final, pd_final = settled.ramp_final, settled.pd_final

    # Supply and injector currents
    idd_on = measure.window_mean(time, idd, PD_RISE - FINAL_SPAN, PD_RISE)
    idd_pd = measure.window_mean(time, idd, PD_FALL - FINAL_SPAN, PD_FALL)
    inject_left = measure.window_mean(time, inject, RECORD_END - FINAL_SPAN, RECORD_END)
    branch_final = measure.window_mean(time, branch, RECORD_END - FINAL_SPAN, RECORD_END)
    if idd_on <= 0:
        raise measure.MeasureError(f"the enabled supply current is {idd_on:g} A: idd must be positive into the macro")
    if branch_final <= 0:
        raise measure.MeasureError(f"the settled branch current is {branch_final:g} A: branch must be positive")

    # Injector release
    _, wake_inject = measure.window(time, inject, PD_FALL, RECORD_END)
    peak = float(wake_inject.max())
    if peak <= 0 or -float(wake_inject.min()) > peak:
        raise measure.MeasureError(f"the injector current peaks at {peak:g} A after PD falls: it never fired, or its sign is reversed")
    release_at = measure.first_crossing(time, inject, RELEASE_SHARE * peak, PD_FALL, falling=True)
    release = measure.value_at(time, branch, release_at)

    # Injector firings in each wake
    fires_ramp = measure.count_pulses(time, inject, RAMP_START, PD_RISE, FIRE_SHARE, REARM_SHARE)
    fires_pd = measure.count_pulses(time, inject, PD_FALL, RECORD_END, FIRE_SHARE, REARM_SHARE)

    final_error = measure.largest_deviation([ramp_final, pd_final], vref_dc) / vref_dc * 100
    return {
        "ramp_us":           settled.ramp_s * 1e6,
        "pd_us":             settled.pd_s * 1e6,
        "idd_on_ua":         idd_on * 1e6,
        "idd_pd_na":         idd_pd * 1e9,
        "inject_na":         inject_left * 1e9,
        "release_ua":        release * 1e6,
        "release_share":     release / branch_final,
        "inject_fires_ramp": fires_ramp,
        "inject_fires_pd":   fires_pd,
        "vref_ramp_mv":      ramp_final * 1e3,
        "vref_pd_mv":        pd_final * 1e3,
        "final_error_pct":   final_error,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", "").strip()
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    record = ngspice.read_table(Path(folder, RECORD), COLUMNS)
    dc_path = Path(folder, DC_RECORD)
    if not dc_path.is_file():
        raise measure.MeasureError(f"{dc_path} was not written")
    vref_dc = ngspice.read_values(dc_path.read_text(), ["vref_dc"])["vref_dc"]
    if vref_dc <= 0:
        raise measure.MeasureError(f"the operating point gives VREF = {vref_dc:g} V")

    for name, value in figures(record, vref_dc).items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError) as error:
        print(f"Error: wake post script: {error}", file=sys.stderr)
        sys.exit(1)
