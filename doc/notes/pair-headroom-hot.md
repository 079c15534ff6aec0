# M1 headroom at 85 C and the drift at ff with typical passives

## 1 Seen

The drift bench at ff with typical passives (signoff/process_window.toml,
row drift_fast_typical, extracted core) gave 200.9, 203.7 and 205.4 ppm/C at
1.08, 1.2 and 1.32 V on commit 318e884, against 150. After trim (code 28)
VREF at 1.2 V was 605.7 mV at -40 C, 600.3 mV at 27 C, 598.2 mV at 60 C and
590.4 mV at 85 C, so most of the error was a fall above 60 C. The locked
corners did not show it: the drift rows ran only at ss_m40c_1v08, tt_27c_1v20
and ff_85c_1v32, where the fast MOS corner carries bcs passives, and the
crossings did not run the drift bench.

## 2 Cause

Each pair device has its drain held above its gate by Rl times a shift
current. That current was a fixed share (about 0.2) of the leg current, so
the shift was about 81 mV at every corner and temperature. M1's drain-source
voltage is its gate-source voltage plus the shift, and at ff, 85 C with
typical passives the gate-source voltage falls to about 7 mV, which left
88.7 mV across M1 (2.85 VT, core_terms on the schematic). Below about 4 VT a
weak-inversion device loses current as exp(-VDS/VT), so M1 needed more
gate-source voltage, the PTAT voltage across R1 fell short and VREF fell at
the hot end. With bcs passives M1 held 3.36 VT at ff and 85 C, and the
balance of the slope, set at the locked corners, leaned on part of that
loss.

A larger flat shift lifts a and b by the same amount at ss, -40 C and
1.08 V, where they already sat at 437.5 mV and the OTA tail had about 16 mV
above its saturation voltage (0.19 V across it against 0.174 V). The shift
must therefore grow where M1 needs it and stay small where the OTA needs
room.

## 3 Fix

Part of the shift current is now a copy of I_PTAT: two 1u/4u units on pp
into d1, b, r4, r5 and the sink master, beside the leg share, which grew
from 2u to 2.3u. The sinks are 6u/20u to carry the larger current at the
same inversion coefficient. The PTAT share adds PTAT weight to V(b), so R1
went from 243.5 to 286 um. R4 = R5 went from 1587 to 1100 um, which lowers
the bow at ff, and R6's base went from 85 to 84 units to centre the
untrimmed VREF again.

The shift is now 116 to 148 mV, smallest at ss and -40 C and largest hot
(core_terms on the schematic of commit 4733d21, code 16). M1 holds the
drain-source voltages below at 85 C.

| corner | M1 drain-source at 85 C (VT) | V(b) at -40 C (mV) |
|---|---|---|
| tt_27c_1v20 | 5.50 | 421 |
| ss_m40c_1v08 | 6.49 | 461 |
| ss, 1.08 V, typical passives | 6.88 | 470 |
| ff_85c_1v32 | 4.76 | 388 |
| ff, 1.32 V, typical passives | 4.25 | 376 |
| ff, 1.08 V, typical passives | 4.24 | 375 |
| fs, 1.08 V, typical passives | 4.80 | |
| sf, 1.08 V, typical passives | 6.24 | |
| ff, 1.08 V, wcs passives | 3.87 | |

The crossing ff with wcs passives, which the specification's corners do not
pair, stays under 4 VT.

## 4 Attempts

Each attempt below ran on the schematic core, changed from commit 318e884.
The figures are from core_terms (VREF at code 16 at -40, 27 and 85 C, M1 at
85 C, V(b) at ss_m40c_1v08 and -40 C) and, where named, from the drift, loop,
psrr and wake benches with `signoff sim --schematic`.

| attempt | change | result |
|---|---|---|
| 1 | shift resistors 1.5 times longer | M1 4.75 VT at ff with typical passives, but V(b) 520 mV at ss and -40 C and VREF 15 % higher |
| 2 | leg share 1.5 times larger, output leg 14 columns | M1 4.56 VT; V(b) 512 mV; at ss_m40c_1v08 42.3 degrees, 26.3 dB at 10 kHz and a wake of 23.0 us after PD |
| 3 | shift from I_PTAT alone, four units, R1 as before | V(b) 371 mV but M1 3.3 VT, and VREF rose by 66 mV from -40 to 85 C at tt; with six units and R1 of 330 um the pair current fell so far that M1 stayed near 3 VT at ff |
| 4 | sinks of 24u/20u in weak inversion over an Rs of 12 um, leg share 1.5 times | the sink master's gate-source voltage fell to 70 mV at ff and 85 C, the sinks carried 300 and 315 nA against 262 nA from the sources, and VREF rose 5.8 % from 27 to 85 C at ff |
| 5 | leg share 1.2 times, output leg 15 columns | V(b) 465 mV, 52.6 degrees and 36.7 dB at ss_m40c_1v08, but M1 only 3.5 VT at ff; drift 109.4 ppm/C at ff with typical passives at 1.2 V |
| 6 | leg share 2.3u and two PTAT units, sinks 6u/20u, R1 and R4 scanned | kept, table below |

The scan of attempt 6 ran the drift bench at ff with typical passives and at
the three locked corners, with R6's base at 85 units.

| R1 (um) | R4 = R5 (um) | ff, typical passives, 1.2 V | tt_27c_1v20 | ss_m40c_1v08 | ff_85c_1v32 |
|---|---|---|---|---|---|
| 292 | 1200 | 139.6 | 61.4 | 85.0 | 106.5 |
| 289 | 1200 | 116.6 | 40.3 | 58.9 | 122.7 |
| 282 | 950 | 124.4 | 37.8 | 49.2 | 107.0 |
| 284 | 1000 | 125.6 | 41.3 | 55.2 | 108.4 |
| 286 | 1100 | 115.7 | 36.3 | 51.4 | 120.3 |

The last line is kept. At ss_m40c_1v08 it gives 56.0 degrees, 38.0 dB at
10 kHz and wakes of 17.5 us after PD and 17.7 us after the ramp.

## 5 Crossings

The crossings on the core of attempt 6 (`make crossings JOBS=6` on commit
cd42145) held the wake within 25 us everywhere, but at ss with bcs passives
and 1.08 V, where a and b sit near 0.48 V, the OTA tail had 131 mV across it
against a saturation voltage of 204 mV (150 mV before the change). The
rejection at 10 kHz fell there from 30.5 to 26.6 dB at -40 C and from 31.3 to
27.8 dB at 85 C, and the phase margin at -40 C from 39.0 to 36.1 degrees. A
smaller leg share gives the tail its room back only with M1 under 4 VT at ff
(leg share 2.1u: a and b 9 mV lower, M1 3.89 VT). Three PTAT units with a
2u leg share meet both, but the worse of ff_85c_1v32 and ff with typical
passives drifted by 152 to 184 ppm/C at the four pairs of R1 and R4 tried
(306 to 316 um, 900 and 1100 um, drift bench on the schematic). The OTA's input pair went instead from 16u/8u to 16u/5u, which
lowers its source-gate voltage and its gate capacitance to the well. On the
schematic core that gives 30.8 and 32.2 dB and 39.3 degrees at those
crossings, where 16u/6u gave 29.2 and 30.5 dB and 20u/8u 26.9 and 28.5 dB.

## 6 Result

`make signoff JOBS=6` on commit 0dbb8cc (extracted core) ends in SIGNOFF PASS for all three configurations. drift_fast_typical gives 113.6, 116.0 and 117.6 ppm/C at 1.08, 1.2 and 1.32 V, and the drift row 38.7, 56.6 and 116.1 ppm/C at tt_27c_1v20, ss_m40c_1v08 and ff_85c_1v32, so the stretch of 40 ppm/C at typical is met as well. The locked corners keep 57.5 to 61.0 degrees and 43.8 to 47.1 dB at 10 kHz, and the wakes take at most 18.6 us. The crossings (`make crossings` on commit 61bf41b) keep the rejection at 10 kHz at or above 30.8 dB and every wake within 25 us, where the ramp at ff with wcs passives, 85 C and 1.08 V took 29.0 us before. The enabled current at typical rose from 10.94 to 11.18 uA.
