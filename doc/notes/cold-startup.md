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

A leaker that copied (VDD - VGS) / R from its own rhigh leg then released at
ss and -40 C, but at 0.84 of the settled current, so the dip of the branch
current while the injectors faded out pulled sen low again, and the core ran a
relaxation cycle of 3 to 10 us at 1.08 V.

## Fix

The built start-up compares half the current of M2 with a peaking leaker,
nVT ln(I1 A2 / (A1 I2)) / R, whose master current I1 still comes from the
(VDD - VGS) / R leg. Both follow nVT / R over temperature and the resistor
corners, and the supply reaches the leaker only through the logarithm of I1
(see the note on the leaker that followed the supply). The leaker is split
into a strong half, cut once released, and a weak half of about a quarter of
it, so the injectors come back only when M2 falls under about 0.2 of its
settled current.

The wake bench settles at every locked corner with one firing of the injector
(ramp / PD: 17.2 / 15.5 us at tt_27c_1v20, 18.1 / 16.1 us at ss_m40c_1v08,
16.4 / 14.9 us at ff_85c_1v32, `signoff sim -j 2 --samples 0
signoff/semper_bias.toml wake`, schematic, code 31).
