# Drift sample stops at the PD edge

## Seen

Over 30 mismatch seeds at tt_27c_1v20, sample 14 of the drift bench stopped
at -15 C with 'Timestep too small; time = 1.006e-06, trouble with node "vdd"',
so drift_spread was not measured (`signoff sim -j 3 --samples 30 --corner
tt_27c_1v20 signoff/semper_bias.toml drift`, schematic). The other 25
temperatures of that sample settled, at 599.07 mV at -20 C and 599.01 mV at
-10 C.

## Cause

At 1.006 us only the bench's PD driver was moving: its input was at 0.36 V on
the way up, and no node of the macro had yet left its power-down value. The
same sample and temperature, rerun alone, stopped at the same point, and it
settled at 599.05 mV with any one of these changes: rsup shorted, an edge of
50 ns instead of 20 ns, a largest step of 50 ns, or the driver inverters on a
rail of their own. The stop is the time-step control failing at the driver's
switching point with the inverters' supply behind the 10 Ohm of rsup, not a
state of the macro.

## Fix

The drivers of the DC decks (trim search, drift sweep, core_terms and
mismatch_terms) sit on a rail of their own (vdrv), as in the wake and psrr
decks, and the drift sweep alters it with the supply. The macro's supply
still comes through rsup.
