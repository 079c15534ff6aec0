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
same sample and temperature, rerun alone, stopped at the same point. Two
changes were tried on the drift bench over 30 seeds and did not hold: with
the driver inverters on a rail of their own, the run without mismatch stopped
at -25 C and sample 6 at -10 C; with 10 pF more on vdd, the run without
mismatch stopped at -15 C and sample 5 at -10 C, all between 1.006 and
1.009 us and with trouble at node vdd. With the PD driver replaced by an
ideal edge the run settled, so the stop comes from the kit inverter's output
edge into the bare gate of the macro's input buffer, a few femtofarads, which
the time-step control could not follow. It is a failure of the deck, not a
state of the macro.

## Fix

Each pin net of the DC decks (trim search, drift sweep, core_terms and
mismatch_terms) carries 50 fF to ground for its wire, as a routed PD or TRIM
net would, and the drivers sit on a rail of their own (vdrv) as in the wake
and psrr decks; the drift sweep alters that rail with the supply. Four of the five
stopped runs, rebuilt alone from their drift runs with the pin load, settled
at 599.05 mV (sample 14, -15 C), 601.99 mV (no mismatch, -25 C), 601.67 mV
(no mismatch, -15 C) and 599.44 mV (sample 5, -10 C); the fifth (sample 6) was not rerun
alone.
