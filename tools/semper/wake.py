# ==============================================================================
# wake.py  Events and settling of a wake record
# ==============================================================================

import dataclasses

from . import measure

# ------------------------------------------------------------------------------
# Events (s)
# ------------------------------------------------------------------------------
# The supply ramps from RAMP_START with PD low, PD is high from PD_RISE to
# PD_FALL, and the record ends at RECORD_END.
RAMP_START  = 0.0
PD_RISE     = 50e-6
PD_FALL     = 70e-6
RECORD_END  = 130e-6
FINAL_SPAN  = 5e-6
SETTLE_BAND = 0.005


@dataclasses.dataclass(frozen=True)
class Settling:
    ramp_final: float
    pd_final: float
    ramp_s: float
    pd_s: float


def settling(time, vref):
    # Each wake settles onto the mean of its own last FINAL_SPAN.
    ramp_final = measure.window_mean(time, vref, PD_RISE - FINAL_SPAN, PD_RISE)
    pd_final = measure.window_mean(time, vref, RECORD_END - FINAL_SPAN, RECORD_END)
    ramp_time, ramp_vref = measure.window(time, vref, RAMP_START, PD_RISE)
    ramp_s = measure.settle_time(ramp_time, ramp_vref, RAMP_START, ramp_final, SETTLE_BAND)
    pd_time, pd_vref = measure.window(time, vref, PD_FALL, RECORD_END)
    pd_s = measure.settle_time(pd_time, pd_vref, PD_FALL, pd_final, SETTLE_BAND)
    return Settling(ramp_final, pd_final, ramp_s, pd_s)
