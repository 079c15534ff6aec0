# Pair in moderate inversion

## Seen

An ideal-amplifier sweep of the core with a weak-inversion pair (units near W/L = 4) gave M1 a drain-source voltage of only 26 to 76 mV at ff and 85 C. VREF fell by 10 % at the hot end of that sweep.

## Cause

The threshold of the sg13_lv nMOS is so low that a wide unit needs very little gate-source voltage, and M1 is a diode, so its drain-source voltage equals that gate-source voltage. At 26 to 76 mV it sits under four thermal voltages, where the diode leaves saturation and its current no longer follows the exponential law the core depends on.

## Fix

The pair unit is now 2u/12u, which runs at the edge of moderate inversion and keeps M1 above about 0.12 V. The cost is a weaker CTAT slope, which moves both the first-order balance and the curvature term (see the notes on the rhigh tempco and on curvature overcorrection).
