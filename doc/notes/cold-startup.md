# Start-up stays half injected when cold

## Seen

At ss_m40c_1v08 the wake bench never settled within 0.5 % of the final value,
and the drift bench, which wakes the macro at every temperature, read VREF 4 to
12 % low from -30 to -15 C at typical (full schematic run of
signoff/semper_bias.toml).

## Cause

The leaker stack drew a current set by its own gate drive, while the sense
copy follows the core current, which falls when cold and at the slow corner.
With the sense below the leaker the injector stayed partly on, and the core
settled on the state that the injection itself held up.

A leaker that follows the core (below) then released at ss and -40 C, but at
0.84 of the settled current, so the dip of the branch current while the
injectors faded out pulled sen low again. The core then ran a relaxation cycle
of 3 to 10 us at 1.08 V: with the loop opened by a slow fade of the injector
gate from outside the cell, the same core settled at 0.079 uA of M2 current.

## Fix

The leaker copies (VDD - VGS) / R from its own rhigh leg, so that its current
follows the core current over the resistor corners and temperature. Measured
with the sense node held at 0.5 V in the settled macro, the sense can carry
1.35 (tt), 1.19 (ss and -40 C) and 1.57 (ff and 85 C) times the leaker, so the
release sits at 0.74, 0.84 and 0.64 of the settled current.

The leaker is split into two halves, and one half is cut once sen is high. The
injector then comes back only when the core current falls under about 0.4 of
its settled value, which the fade-out dip does not reach. With this, the wake
bench settles at every locked corner (ss_m40c_1v08: 21.8 us from the ramp,
20.4 us after PD, `signoff sim signoff/semper_bias.toml wake`).
