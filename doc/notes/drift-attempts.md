# Drift after trim

The drift of VREF after trim is set by the core. Its branch current times R2
is the sum of three voltages: V(b) - V(s), which falls with temperature, the
PTAT term (R2/R1) (V(a) - V(d1)), and the correction (R2/R4) (V(b) - V(r4)),
which the translinear loop makes bow against the logarithmic curvature of
V(b). Trim scales the sum by R6 at 27 C and 1.2 V and cannot touch its slope,
so the balance and the curvature must hold at every process corner by design.

The drift row is met at the three locked corners on the schematic. The
stretch figure at typical and several targets of the core's own design
bench are not.

## 1 Present figures

Attempts 20 to 23 changed only the lift sinks and are recorded with their
drift figures in the note "Lift sinks and the pair's offset gain set the
untrimmed sigma", section 4. The figures below are from the drift bench on
the sizes of attempt 19
(`signoff sim --samples 0 --corner C signoff/semper_bias.toml drift`, one
corner at a time, schematic).

| corner | drift (ppm/C) | limit | vref_range (mV) | limit | code |
|---|---|---|---|---|---|
| tt_27c_1v20 | 50.1 | 150 (stretch 40) | 2.07 | 18 | 15 |
| ss_m40c_1v08 | 115.4 | 150 | 4.96 | 18 | 3 |
| ff_85c_1v32 | 116.2 | 150 | 6.73 | 18 | 26 |

The stretch figure drift_typical is 50.1 ppm/C against 40.

The core's terms at code 16 and the corner's supply are given next
(`signoff sim --samples 0 --corner C signoff/semper_bias.toml core_terms`,
attempt 19). Slopes are chords of VREF from -40 to 27 C and from 27 to 85 C,
the bow is VREF's largest distance from its chord, and the product error is
against the product I_in I_3 / (I_F I_4) of the loop's sizes.

| figure | tt_27c_1v20 | ss_m40c_1v08 | ff_85c_1v32 | target |
|---|---|---|---|---|
| VREF at -40 / 27 / 85 C (mV) | 605.30 / 602.79 / 601.56 | 649.26 / 644.43 / 639.45 | 567.27 / 569.45 / 576.06 | |
| slope, cold / hot (mV/K) | -0.037 / -0.021 | -0.072 / -0.086 | +0.033 / +0.114 | within 0.065 |
| bow (mV) | -0.50 | +0.42 | -2.53 | within 3 |
| V(b) - V(s) at 27 C (mV) | 290.0 | 317.9 | 266.8 | |
| product error, -40 / 27 / 85 C (%) | 14.9 / 12.2 / 11.9 | 15.3 / 11.9 / 11.1 | 14.7 / 12.7 / 12.9 | within 2 |
| I6 / I2, -40 / 27 / 85 C | 0.712 / 0.946 / 1.153 | 0.637 / 0.857 / 1.059 | 0.781 / 1.021 / 1.215 | 1 within 5 % at 27 C |
| M2 inversion coefficient at 85 C | 0.235 | 0.200 | 0.288 | at most 0.3 at ff |
| M6 inversion coefficient at 85 C | 0.269 | 0.211 | 0.349 | |
| output device (M4) inversion coefficient at 85 C | 0.119 | 0.089 | 0.163 | at most 0.1 at ff |
| M1 drain-source at 85 C (VT) | 6.4 | 7.2 | 5.7 | at least 4 |

The chord slope of VREF from -40 to 85 C runs from -0.078 mV/K at ss to
+0.070 mV/K at ff, a spread of 0.149 mV/K against the target of 0.13. The
product is 12 to 15 % above its design value at every corner, and I6 / I2 at
27 C is 0.857 at ss and 0.946 at typical. Those three targets of the
temperature budget are missed. The drift row is met in spite of them,
because the balance was tuned on the drift bench (attempts 14 to 17) and the
leak of attempt 19 was matched.

## 2 Attempts

The table lists every recorded attempt. Attempts 1 to 4 are the first cut.
Attempts 5 to 18 are the core rework. Its commit messages number attempts 14,
16, 17 and 18; the other attempts of the rework were folded into the commits
listed and cannot be told apart, and no drift figure of the rework was written
down. A figure is given only where a run made it.

| attempt | change | result |
|---|---|---|
| 1 | first-order balance swept with an ideal amplifier, R4 = R5 = 2.5 R2 | 37 ppm/C (ideal amplifier), 38 ppm/C with the OTA, DC sweep at typical |
| 2 | translinear loop moved to 4 um channels and cascoded for supply rejection | 1018 ppm/C at typical, drift bench, VREF 5.5 % low at 85 C |
| 3 | input diode, follower, floating diode and output resized so that every device of the loop is saturated | 490 ppm/C at typical, DC sweep, VREF rising towards 85 C |
| 4 | R1 swept from 736 um to 1050 um with R2 fixed | 626 to 1510 ppm/C at typical, worse than 736 um |
| 5 to 13 | translinear loop moved to sg13_hv devices in weak inversion, x sinks fed from hv mirrors, core_terms bench added, R4 = R5 = R2 (598 um); VREF re-centred by two more R6 base units, core_terms taken from settled wakes; loop diode and output sources lifted on Ry (1u/250u) towards an inversion coefficient of 0.1, PTAT copy cascoded, I6 = I2 at 27 C | figures not kept |
| 14 | pair drains lifted above their gates by PTAT sinks (Rl 1u/688u, about 0.8 MOhm), pair, R2 and R3 returned to s over Rs (2u/115u); pair unit 5u/5u; unit pMOS copies of 1u/4u; R1 432 um, R2 to R5 688 um; R6 base 89 units | figures not kept |
| 15 | not recorded separately | figures not kept |
| 16 | pair unit 4.2u/3u for a faster d1 doublet, R1 400 um, R6 base 85 units | figures not kept |
| 17 | R1 404 um | stated within 150 ppm/C at the three locked corners; figures not kept |
| 18 | lift sinks halved from 16u/4u to 8u/4u so the slow-corner wake meets 25 us | figures not kept |
| merge | OTA and mirror resized for mismatch (pair 16u/16u, a and b legs 10u/25u, output leg 4 x 3.77u/10u, Cc about 5.6 pF) joined to the core of attempt 18 | 42.9 / 112.6 / 158.1 ppm/C at tt / ss / ff |
| 19 | off sg13_lv nMOS of 1u/0.5u on the x sink master nx, matching the leak of the power-down switch on g3 | 50.1 / 115.4 / 116.2 ppm/C at tt / ss / ff |
| 20 to 23 | lift sinks resized and given source resistors for the untrimmed sigma; attempt 22 is kept | 53.3 / 124.4 / 135.1 ppm/C at tt / ss / ff on attempt 22 (drift at the three corners in one run) |

The merged circuit's figures are from the drift bench at each locked corner,
one corner at a time, schematic. Its core terms at code 16 were these
(core_terms at each corner, schematic):

| figure | tt_27c_1v20 | ss_m40c_1v08 | ff_85c_1v32 |
|---|---|---|---|
| VREF at -40 / 27 / 85 C (mV) | 605.30 / 602.86 / 602.51 | 649.26 / 644.44 / 639.68 | 567.28 / 569.73 / 579.02 |
| slope, cold / hot (mV/K) | -0.036 / -0.006 | -0.072 / -0.082 | +0.037 / +0.160 |
| bow (mV) | -0.94 | +0.31 | -3.84 |
| product error, -40 / 27 / 85 C (%) | 14.9 / 12.2 / 11.7 | 15.3 / 11.9 / 11.0 | 14.7 / 12.6 / 12.3 |
| I6 / I2, -40 / 27 / 85 C | 0.712 / 0.945 / 1.139 | 0.637 / 0.857 / 1.056 | 0.781 / 1.016 / 1.172 |

## 3 What attempt 19 found

At ff_85c_1v32 the merged circuit's VREF was flat to 25 C and then rose by
1.17 times more at each 5 K step, up to 609.9 mV at 85 C. That is leakage,
not curvature. The power-down switches on the loop's gates and on the
replica drains leak 4 to 5 nA each at ff and 85 C, and only the one on g3
has no partner that cancels it in the translinear product. The
translinear-switch-leakage note gives the runs. An off device on nx now takes
the matching current from the x sink.

## 4 Open

The process spread of VREF's slope (0.149 mV/K) is above the 0.13 mV/K of
the temperature budget. It comes from V(b), whose chord slope is -0.290 mV/K
at ss and -0.188 mV/K at ff (core_terms, attempt 19), and the product error
of 12 to 15 % leaves the correction weaker than its design. The drift bench
meets its row at all three corners with 23 % margin at ff, but the crossings
of process, supply and temperature have not been rerun on attempt 19.
