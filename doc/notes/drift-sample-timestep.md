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
same sample and temperature, rerun alone, stopped at the same point, and with
the edge moved by 1 ns the stop moved with it, to 1.007 us. The edge is a
straight ramp of 20 ns given by its two ends, so ngspice crossed it in steps
of about 2 ns, and the step that reached the driver's switching point could
not converge however far it was cut. Rerun with a largest step of 0.1 ns the
same deck went past that point. It is a failure of the deck, not a state of
the macro.

Three changes were tried first and did not hold over 30 seeds, although each
let the first stopped run settle: the driver inverters on a rail of their
own, 10 pF on vdd, and 50 fF on each pin net. Each time two other runs
stopped between 1.006 and 1.009 us, with trouble at node vdd.

## Fix

The DC decks (trim search, drift sweep, core_terms and mismatch_terms) give
the same ramp in 20 pieces of 1 ns, so ngspice sets a breakpoint at each and
steps finely across the driver's switch. The drivers stay on a rail of their
own (vdrv), as in the wake and psrr decks, and the drift sweep alters it with
the supply. Two runs that stopped on the present circuit (no mismatch at
-25 C, sample 22 at -40 C), rebuilt alone from their drift runs, settled with
the pieces, at 601.66 and 606.49 mV.
