# Mismatch samples stall in a false low state when cold

## Seen

In the mismatch run of the drift bench (tt_27c_1v20, 30 fixed seeds, each
trimmed at 27 C and woken from power-down at every temperature), some samples
read VREF far low at -40 C, and some also at -35 C. With a b injector of
0.15u/100u, 6 of the 30 did (sample 30 read 313 mV at -40 C against 590 mV at
-30 C); with 0.2u/100u, samples 1 and 21 read 470 and 461 mV at -40 C and
sample 22 stopped with 'Timestep too small' (full schematic run of
signoff/semper_bias.toml). The nominal sample settles at every temperature.

A 100 us wake of sample 30 at -40 C (0.15u/100u injector) shows the cycle: the
injectors bring VREF to about 510 mV and release, the core falls to a state
with a and b both near 0.15 V and VREF near 310 mV, drifts down by about 15 mV
over 15 us, the sense drops under the re-arm point and the injectors fire
again.

## Cause

At 0.15 V, M1 and M2 carry almost nothing when cold, so both core branches are
R2 and R3 alone and V(a) = V(b) holds at any current: the core has no gain
there, and only the OTA offset sets which way the current creeps. Such a state
near half the settled current lies between the hysteresis's re-arm point
(about 0.4) and its release point (0.74 to 0.84), so the start-up neither
holds the injectors on nor fires them again in time.

## Fix

Open. Either the release must wait for a figure that only the true operating
point reaches (the diode current of M2 rather than the mirror current), or the
core must leave the flat region upwards whatever the offset. Until then the
startup mismatch run at the cold corners stays on the pending list.
