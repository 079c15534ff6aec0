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
50 ns instead of 20 ns, a largest step of 50 ns, 10 pF on vdd, or the driver
inverters on a rail of their own. The last was tried first and did not hold:
over the next 30 seeds the run without mismatch stopped at -25 C and sample
6 at the same time, both with trouble at node vdd. The supply node behind the
10 Ohm of rsup carries only the macro's junction and gate capacitance, a time
constant of picoseconds against steps of nanoseconds, and the time-step
control fails on it at the driver's switching point. It is a failure of the
deck, not a state of the macro.

## Fix

The DC decks (trim search, drift sweep, core_terms and mismatch_terms) put
10 pF on vdd, as a supply's decoupling would be, and their drivers sit on a
rail of their own (vdrv) as in the wake and psrr decks; the drift sweep alters
that rail with the supply. Both stopped runs then settled, at 599.05 mV
(sample 14, -15 C) and 601.99 mV (no mismatch, -25 C), in decks rebuilt from
their drift runs.
