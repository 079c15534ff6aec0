# Injector fires twice at the high supply

## Seen

At ss_m40c_1v08 with the supply at 1.32 V the wake from PD fired the injector
twice (inject_fires_pd = 2, `signoff sim -j 2 --samples 0
signoff/semper_bias.toml wake`, row inject_once_crossed, schematic). The first
firing drove M2 to 569 nA against its settled 79 nA; after release the core
fell into the flat state and the injector fired again, then settled. The first
cut fired twice at ss_m40c_1v08 and 1.08 V in the same way.

## Cause

The b leg runs at full gate drive, so its current nearly doubles from 1.08 to
1.32 V. The core then settles, while injected, far above its operating point,
and the OTA lifts vg past it once the leg fades.

## Fix

The b leg is 0.2u/150u, about 38 nA at ss, -40 C and 1.08 V; it still lifts b
some 22 mV above a there, far beyond the OTA offset, though under the 50 nA of
the plan. With it the injector fires once at every locked corner, at both
supply crossings of the wake rows and at every crossing in doc/crossings.md.
A leg that copies the leaker master instead was tried and dropped: its fade
and its size could not be set for both cold and hot in the time available.
