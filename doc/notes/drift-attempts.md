# Drift after trim is far over the limit

## Seen

The drift bench gave 1094 ppm/C at tt_27c_1v20, 853 ppm/C at ss_m40c_1v08 and
1746 ppm/C at ff_85c_1v32 against the specification's 150 ppm/C, with
vref_range from 48.8 to 83.7 mV (full schematic run of
signoff/semper_bias.toml). A DC temperature sweep at typical, started from the
operating point at 27 C, gave 490 ppm/C on the same circuit, so two faults add up.

Once the start-up released at every temperature (see the cold start-up note),
the next full schematic run gave 517 ppm/C at tt_27c_1v20, 237 at
ss_m40c_1v08 and 994 at ff_85c_1v32, with vref_range 29.6, 15.7 and 47.0 mV.
At typical VREF now runs smoothly from 590.9 mV near -35 C to 629.6 mV at
85 C: a slope of about +0.31 mV/C at 27 C and an upward curvature of about
6 uV/C^2, so both the first-order balance and the correction are off.

## Attempts recorded

| attempt | change | result at typical |
|---|---|---|
| 1 | first-order balance swept with an ideal amplifier, R4 = R5 = 2.5 R2 | 37 ppm/C (ideal amplifier), 38 ppm/C with the OTA, DC sweep |
| 2 | translinear loop moved to 4 um channels and cascoded for supply rejection | 1018 ppm/C in the drift bench, VREF 5.5 % low at 85 C |
| 3 | input diode, follower, floating diode and output resized so that every device of the loop is saturated | 490 ppm/C in a DC sweep, VREF rising towards 85 C |
| 4 | R1 swept from 736 um to 1050 um with R2 fixed | 626 to 1510 ppm/C, worse than 736 um |

## Cause

After attempt 3 the replica voltage stays about 15 mV below node b and moves
against the logarithmic term, so the correction current adds to the curvature
instead of cancelling it. The loop's four devices run at different densities
and channel lengths from the sizes that gave attempt 1. Separately, the drift
bench woke the macro from power-down at every temperature, and from -30 to
-15 C the wake stayed in the state where the injector is half on (see the
cold start-up note), which added about 70 mV of error at those points until
the start-up was fixed.

## Fix

Open. The translinear loop must be re-sized so that the replica matches node b
at 27 C and its output follows I_PTAT squared over I_REF. The row stays on
the pending list with its figures until the whole specification is built.
