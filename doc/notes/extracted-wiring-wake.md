# Extracted wiring and wake

## Seen

With the drawn core in place of its schematic, the wake after the supply ramp at ss_m40c_1v08 rose over the project's 20 us margin (wake_ramp_margin; the locked wake_ramp limit is 25 us). Each figure below is from `signoff sim signoff/semper_bias.toml wake --corner ss_m40c_1v08` on the extracted core; the schematic had given 19.6 us.

| attempt | layout or circuit | wiring (fF, all nets) | ramp wake (us) | wake after PD (us) |
|---|---|---|---|---|
| 1 | spines right of the rows, 0.3 um between tracks and 0.4 um between spines, straight resistor segments | 2219 | 20.80 | 16.16 |
| 2 | spines left of the rows where the ports are, 0.5 um between tracks and 0.9 um between spines, rows reordered so that the loop sits under the PTAT copies | not recorded | 19.89 | 15.87 |
| 3 | as 2, each rhigh one bent PCell (resistor joints note) | 1285 | 20.05 | 15.89 |
| 4 | as 3, Cc 54 um instead of 61 um | | 17.35 | 21.03 |
| 5 | as 3, Cc 58 um (kept) | | 17.06 | 14.57 |

With attempt 3, stripping every wiring capacitor of the core from the extracted netlist gave 19.42 us, and stripping those of nl alone 19.52 us.

## Cause

After the injector releases, VREF settles at the loop's time constant, about 2.7 us at ss_m40c_1v08, and the 0.5 % band is crossed late on that tail (at 17 us VREF was still 1.3 % low). The schematic's 19.6 us left 2 % of margin, and the core's wiring, 30 to 90 fF on each of its inner nets against the schematic's estimate of 15 to 25 fF on five of them, took it. Layout alone could not win it back: the whole of the core's wiring was worth 0.6 us.

## Fix

The compensation capacitor is 58 um square (about 5.1 pF) instead of 61 um, which raises f_u by about 10 %. The loop bench reads phase margins of 71.1, 66.8 and 68.0 degrees at 45, 63 and 42 kHz at tt, ss and ff; psrr_10k reads 41.0, 33.2 and 43.6 dB. At 54 um (attempt 4) the phase margin at ss fell to 60.3 degrees and VREF rang through the band after PD, which took 21.0 us. The layout of attempt 3 is kept.

## Cost at the crossings

The 58 um capacitor moved the crossings too (`make crossings` on commit 330caa9, and `signoff sim --samples 0 crossings/crossings.toml wake` for the other sizes, each on the extracted core unless marked):

| Cc (um) | ss, bcs, -40 C, 1.08 V: PD / ramp (us) | ff, wcs, 85 C, 1.08 V: PD / ramp (us) | ss_m40c_1v08: PD / ramp (us) |
|---|---|---|---|
| 58 (kept) | 27.9 / 27.3 | 23.9 / 26.6 | 14.6 / 17.1 |
| 58, schematic core | 27.1 / 27.2 | | 14.3 / 16.7 |
| 59 | 24.6 / 24.2 | 25.9 / 28.4 | 14.3 / 18.5 |
| 60 | 24.0 / 23.8 | 27.7 / 30.0 | 15.7 / 19.5 |
| 61 | 23.6 / 23.2 | | 15.9 / 20.05 |

The slow cold wake with strong passives comes from the smaller capacitor, not from the layout: the schematic core with 58 um gives the same figure. No size of the four holds both crossings under 25 us. 58 um keeps the most room under the 20 us margin at the locked corners (17.1 us at ss_m40c_1v08 against 18.5 us at 59 um) and the hot crossing nearest to 25 us, so it is kept, and both crossings stand in signoff/pending. The wake figures do not move monotonically with Cc, because the 0.5 % band is crossed on a ringing tail whose phase moves with the loop's speed.
