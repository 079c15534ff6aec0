# Start-up stays half injected when cold

## Seen

At ss_m40c_1v08 the wake bench never settled within 0.5 % of the final value,
and the drift bench, which wakes the macro at every temperature, read VREF 4 to
12 % low from -30 to -15 C at typical (full schematic run of
signoff/semper_bias.toml).

## Cause

The leaker stack draws a current set by its own gate drive, while the sense
copy follows the core current, which falls when cold and at the slow corner.
With the sense below the leaker the injector stays partly on, and the core
settles on the state that the injection itself holds up. The release measured
at typical is 0.52 of the settled M2 current, under the 0.6 to 0.9 asked for.

## Fix

Open. The leaker must track the core over temperature and process, or the
decision must carry hysteresis so that a released injector stays off.
