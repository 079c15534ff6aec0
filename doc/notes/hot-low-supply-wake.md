# Wake is slow hot, at the low supply and with fast devices on slow resistors

## Seen

The crossings run (`make crossings`, schematic, code 31) woke beyond the
specification's 25 us at four crossings, all at 85 C, though the injector
fired once in every wake and every startup run ended with the pair at its
operating point:

| crossing | after PD (us) | after the ramp (us) |
|---|---|---|
| ff, wcs passives, 85 C, 1.08 V | 29.6 | 31.6 |
| ff, wcs passives, 85 C, 1.32 V | 26.7 | 29.1 |
| ss, typical passives, 85 C, 1.08 V | 23.6 | 27.0 |
| fs, typical passives, 85 C, 1.08 V | 23.5 | 26.3 |

At ff with wcs passives and 85 C the injector released with M2 at 0.3 to 0.5
of its settled current, and M2 then took about 15 us to climb to its
operating point with the start-up quiet (exploration deck on the schematic).

## Cause

Once released, the core climbs under the OTA alone, and the OTA pulls vg down
only through its sink, biased from vg through the degenerated xmpb. Hot, with
large resistors and fast devices, that sink carries little and the climb is
slow. A leaker 1.4 or 1.9 times stronger moved these wakes by under 1 us, so
the release point is not the limiting term; the extra pull-down xmkl, which
rises with temperature, took 3 to 7 us off them.

## Fix

Open. The rows wake_pd_crossed_hot and wake_ramp_crossed_hot hold ff, 85 C and
1.08 V with bcs passives (24.0 and 20.9 us), and the four crossings above are
listed in signoff/pending. The OTA sink bias, which another block sets, and a
pull-down that fades with the injector rather than stopping at release are the
next levers.
