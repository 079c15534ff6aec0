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

The same state appeared in the nominal sample at ss_m40c_1v08 once the leaker
no longer followed the supply: the supply-ramp wake released with M2 at 12 nA
against its settled 79 nA, fell to a and b near 0.14 V with the mirror at 0.4
of its current, and crawled out over 25 us (exploration deck on the schematic,
sense on the mirror current, peaking leaker).

## Cause

At 0.15 V, M1 and M2 carry almost nothing when cold, so both core branches are
R2 and R3 alone and V(a) = V(b) holds at any current: the core has no gain
there, and only the OTA offset sets which way the current creeps. The mirror
current in that state lies between the re-arm and release points of a sense on
the mirror, so the start-up neither held the injectors on nor fired them again
in time.

## Fix

The release sense copies half the current of M2 from node b (xmsb) instead of
the mirror current, so the release needs the pair itself to conduct. In the
flat state M2 carries almost nothing and the injectors stay on or fire again,
and the vg pull-down drives the core out whatever the offset. A comparator on
V(b) - V(d1) was tried first and dropped: the b injector lifts b some 55 mV
above a while M2 still carries only 12 nA, which such a comparator reads as
conducting.

The startup bench now counts a run as started only where M2 carries more than
four units' worth of one M1 unit's current (eight at the operating point) and
M2 and VREF are flat. Over 30 seeds at tt_27c_1v20 every sample starts at
-40 C (pair ratio 7.17 to 9.39, start 11.6 to 13.1 us) and at 27 C (7.43 to
8.92, 14.4 to 16.7 us), from `signoff sim -j 2 --samples 30
signoff/semper_bias.toml startup --corner tt_27c_1v20 --at temp=-40,27` on the
schematic, code 16. The drift bench's mismatch run has not been repeated with
this start-up.

Outside CI the same run at ss_m40c_1v08 and ff_85c_1v32 (`signoff sim -j 2
--samples 30 signoff/semper_bias.toml startup --corner
ss_m40c_1v08,ff_85c_1v32`) started every sample: pair ratio 7.08 to 9.56 and
start 15.7 to 17.5 us at ss_m40c_1v08, 7.59 to 8.59 and 13.3 to 16.3 us at
ff_85c_1v32.
