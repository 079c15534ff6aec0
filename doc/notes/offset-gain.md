# Offset gain of the level-shift core

## 1 Design

The pair and the replicas keep their drains above their gates by a level shift. Each of M1, M2, M6 and M7 has a rhigh resistor Rl between drain and gate, and a shift current I_sh flows through it. In the attempts of this note I_sh was about 0.22 times the leg current; it later took a PTAT share (section 7). A pMOS source on vg puts I_sh into the drain node, and an nMOS sink mirrored from the master node nk takes it from the gate node. Neither R1 nor the PTAT copy carries the shift current, so R1 carries I_PTAT alone and R2/R1 is set by the temperature balance only. On the lifted core, where the lift currents returned through R1, R2 I_PTAT was about 47 mV and every offset reached VREF with a gain near 15.

The targets of the Semper-bias architecture, section 3.2, are an offset gain dVREF/dVos of at most 8 at tt_27c_1v20 and code 16, and an untrimmed sigma of at most 6 mV over 30 seeds at typical, with the drift rows met at the three locked corners.

## 2 Attempts

Five attempts were made on branch core-shift, each as one commit. Attempt 1 is the first cut of the level shift: pMOS sources of 2u/25u into d1, b, r4 and r5, hv sinks of 8u/8u from g1, g2, g6 and g7, pair units of 12.6u/3u, Rl 1u wide in 8 segments (6 for the replicas), R1 of 246 um and R2 to R5 of 845 um. The table below gives each attempt's change against the one before and its figures, all on the schematic. Drift is after trim, and the wake times are after PD and after the supply ramp. The lifted core of commit 7a27c77 is given for comparison. Its rejection and wake were measured with the same command as the attempts', its drift is the schematic figure of the results table in the Semper-bias overview (section 1) at that commit, its untrimmed sigma that of the extracted core in the same table, and its offset gain that of the Semper-bias architecture, section 3.2.

| attempt | change | gain_dvref_dvos | untrimmed sigma, 30 seeds, tt (mV) | drift tt / ss_m40c_1v08 / ff_85c_1v32 (ppm/C) | psrr_10k at ss_m40c_1v08 (dB) | wake at ss_m40c_1v08, PD / ramp (us) | commit |
|---|---|---|---|---|---|---|---|
| lifted core | drains lifted by PTAT sinks returning through R1 | about 15 | 16.0 | 52.6 / 118.7 / 135.2 | 33.3 | 14.3 / 16.7 | 7a27c77 |
| 1 | first cut of the level shift | 11.63 | 15.71 | 42.6 / 92.9 / 63.4 | 37.6 | 24.1 / 24.4 | 110aabd |
| 2 | sg13_lv sinks of 4u/20u near an inversion coefficient of 2, replicas' Rl matched to the pair's, squarer output copies of 2.47u so that I6 equals I2 at 27 C, R4 = R5 = 2 R2, R1 and R2 retuned | 10.83 | 9.06 | 26.5 / 83.9 / 128.3 | 37.5 | 25.8 / 26.5 | ee97a45 |
| 3 | Rl 2u wide at the same resistance, R1 and R2 retuned, Miller capacitor of the OTA from 58 to 65 um | 10.83 | 8.77 | 25.9 / 89.0 / 121.9 | 38.9 | 24.9 / 24.3 | f18f4c4 |
| 4 | OTA nulling resistor Rz from 175 to 120 um | 10.83 | not run | not run | 39.6 | 15.2 / 14.2 | 504419c |
| 5 | Rz from 120 to 90 um | 10.83 | 8.77 | 25.7 / 94.1 / 121.9 | 39.9 | 14.0 / 15.3 | 72eda24 |

Every figure of the attempts above, and the lifted core's rejection and wake, come from one of the runs below, made from the project's root with `--schematic`. Each run used the circuit of its attempt's commit. Commit 2a07ec1 changes only the core_terms bench, which prints the parts of the gain since then, and the runs of attempt 2 other than its first core_terms and mismatch_terms were made on it. The psrr and wake run of attempt 1 used the cells of 110aabd checked out on the tree of 2a07ec1, and that of the lifted core the cells of 7a27c77 checked out on the tree of 504419c. Attempt 4 changes only the OTA's compensation, which does not enter the DC figures, so its trim and drift were not run. The drift run of attempt 1 was made without `--samples 0` and was stopped during its mismatch samples, after the three corners had printed their figures.

| figure | command | corner |
|---|---|---|
| gain_dvref_dvos and its parts | `signoff sim --schematic signoff/semper_bias.toml core_terms --corner tt_27c_1v20 -j 1` | tt_27c_1v20 |
| untrimmed sigma | `signoff sim --schematic signoff/semper_bias.toml trim --corner tt_27c_1v20 --samples 30 -j 3` | tt_27c_1v20 |
| drift | `signoff sim --schematic --samples 0 signoff/semper_bias.toml drift --corner tt_27c_1v20,ss_m40c_1v08,ff_85c_1v32 -j 3` | the three locked corners |
| psrr_10k and wake | `signoff sim --schematic --samples 0 signoff/semper_bias.toml psrr wake --corner ss_m40c_1v08 -j 2` | ss_m40c_1v08 |
| mismatch terms | `signoff sim --schematic signoff/semper_bias.toml mismatch_terms --corner tt_27c_1v20 -j 2` | tt_27c_1v20 |
| phase margin | `signoff sim --schematic --samples 0 signoff/semper_bias.toml loop --corner ss_m40c_1v08,tt_27c_1v20,ff_85c_1v32 -j 1` | as given in the text |

Attempt 5 also keeps the other rows that its runs print. The trimmed VREF over 30 seeds at tt_27c_1v20 lies within 598.48 to 601.52 mV. Without mismatch the trim reaches 600.51 mV at ss_m40c_1v08 (code 4) and 600.17 mV at ff_85c_1v32 (code 27), from the trim bench with `--samples 0` at those corners. The untrimmed VREF at code 16 is 599.43, 640.84 and 567.16 mV at tt, ss and ff, so trim_centre is still missed at ss and ff, as on the lifted core (the note on untrimmed VREF leaving the trim window at ss and ff). The phase margin is 57.1, 60.5 and 62.0 degrees at ss_m40c_1v08, tt_27c_1v20 and ff_85c_1v32. Every wake row of the psrr and wake run at ss_m40c_1v08 is met, the 20 us margins and the 1.32 V crossing included, and the injector fires once in each wake.

The replica balance of attempts 3 to 5, whose DC circuit is one (core_terms, tt_27c_1v20, f18f4c4), is given next. I6 is the current of the squarer's output copy into r4, and I2 that of M2.

| figure | -40 C | 27 C | 85 C |
|---|---|---|---|
| I6 / I2 | 0.578 | 0.980 | 1.333 |
| translinear product against its design value (%) | +15.7 | +15.9 | +20.5 |

V(r4) - V(b) at 27 C is -1.0 mV, within the 2 mV of the architecture. From -40 to 85 C, however, I6/I2 grows 2.31 times against 1.54 times for T, and the loop's product stays 16 to 20 % above its sizes' value, as on the lifted core. The cause of the faster rise was not traced.

## 3 Offset gain

core_terms splits the gain into the terms of the leg current, I_leg R2 = (V(a) - V(s)) + (R2/R1)(V(a) - V(d1)) + (R2/R5)(V(a) - V(r5)). Each term's step under a 1 mV offset, scaled by VREF over that sum, is its part of the gain. The parts of attempt 3 are listed below (core_terms, tt_27c_1v20, f18f4c4). Attempts 4 and 5 change only the OTA's compensation and give the same parts.

| part | VREF per mV of offset |
|---|---|
| CTAT term, V(a) - V(s) | 5.05 |
| of which the offset across R2 | 1.30 |
| of which the shift, V(b) - V(g2) | 2.22 |
| of which M2's gate-source voltage, V(g2) - V(s) | 1.52 |
| PTAT term, (R2/R1)(V(a) - V(d1)) | 5.47 |
| correction, (R2/R5)(V(a) - V(r5)) | 0.42 |
| gain_dvref_dvos | 10.83 |

The PTAT term limits the gain. The offset appears across R1 directly and reaches the leg current with the weight R2/R1 = 3.26, and the change of I_PTAT that follows adds about 30 % more. R2/R1 is fixed by the slope of V(b) - V(s), -0.617 mV/K at typical, together with the correction's -0.096 mV/K, against the PTAT term's +0.728 mV/K.

The shift's part is large but does not raise the gain. Rl I_sh follows the leg current, so it acts in the CTAT loop like a smaller R2. It also adds about 90 mV to V(b) - V(s) that carries no slope, and the sum that trim scales grows by the same amount. To first order the gain is VREF times the sum of the other parts at the scale of I_leg R2, divided by VGS2 + (R2/R1)(V(a) - V(d1)) + the correction, whatever the shift. A shift drawn back out of R2 and R3 at a tap would therefore not lower it.

The formula of the Semper-bias architecture, section 3.2, with M2's own gate-source voltage of about 155 mV at 27 C and R2/R1 = 3.26 gives x near 0.15 and a floor near 8.8 for this pair. The correction's 0.42 and the body effect of the pair, whose common source s moves by about 3 mV per mV of offset, take the measured gain to 10.8. A gain of 8 needs a pair whose gate-source voltage is larger for the same slope. The bench runs of attempts 1 and 2 and screening decks (operating points and wakes at -40, 27 and 85 C built from the core_terms decks, where no row is judged) gave these results, with the screened gains scaled to 600 mV:

| case | gain | bow of VREF at tt (mV) |
|---|---|---|
| attempt 1, R4 = R5 = R2 (core_terms) | 11.63 | -0.63 |
| attempt 2, R4 = R5 = 2 R2 (core_terms) | 10.83 | -1.90 |
| attempt 1 with the replicas' Rl matched and R4 = R5 = 2.5 R2, not retuned | 10.5 | -2.0 |
| attempt 2 with pair units 8.9u/4.24u (W/L 2.1), R1 and R2 retuned | 10.2 | -3.4 |
| attempt 1 with the replicas' Rl matched, R4 = R5 = 2.5 R2 and s held by an ideal source | 5 % lower than without | |

The denser pair lowers the gain by less than 6 % and bows VREF by more than the 3 mV that the temperature budget allows. A weaker correction lowers the gain a little and bows VREF more.

## 4 Untrimmed sigma

mismatch_terms ranks the groups of attempt 3, whose DC circuit attempts 4 and 5 keep, as follows (tt_27c_1v20, f18f4c4). The root sum is 10.09 mV against 8.77 mV measured over 30 seeds.

| group | sigma of VREF (mV) |
|---|---|
| shift_sink | 6.71 |
| pair | 5.32 |
| ota_pair | 3.00 |
| ota_load | 2.70 |
| replica_tl | 1.89 |
| mirror_ab | 1.82 |
| r_core | 1.41 |
| shift_res | 1.32 |
| mirror_out | 0.92 |
| shift_source | 0.64 |
| r6 | 0.46 |

The sinks of M2 and M1 lead, at 5.23 and 3.82 mV for one sigma of threshold, and M2 alone gives 5.11 mV. On attempt 1 the hv sinks gave 13.95 mV of 16.31 mV, so the thin-oxide sinks halved that group, and widening Rl took shift_res from 2.83 to 1.32 mV.

A sink's current error flows through Rl, so it shifts the pair by the shift voltage times the relative error, whatever the split between Rl and I_sh. The shift cannot shrink, because M1 has only 4.2 VT of drain-source voltage at 85 C at typical. A lower gm/I cannot fit either, because g1 leaves the sinks about 10 mV above saturation at ff and 85 C. Larger sinks match better, but their gate capacitance on nk raised the loop gain near f_u: sinks of 8u/40u left 30 degrees of phase margin at ss_m40c_1v08 in a screening deck built from the loop bench, against 50 degrees on attempt 2. Pair units of 18u/4.3u cost a similar amount. Every group scales with the gain. With the sinks and the pair at half their sigma, the root sum scaled by the measured ratio would still be about 6.4 mV at a gain of 10.8. The sigma target therefore needs the gain target as well.

## 5 Loop and wake

A lower offset gain means a higher loop gain, because both follow the core's differential transimpedance between a and b. On attempt 2 the loop gain at ss_m40c_1v08 was 3.7 dB above that of the lifted core from 1 to 10 kHz in screening decks built from the loop bench, and the loop bench gave 50.3 degrees of phase margin at 140.6 kHz. The larger Miller capacitor of attempt 3 restored 66.4 degrees at 117.6 kHz.

The wake at ss_m40c_1v08 nevertheless stayed at 24 to 26 us on attempts 1 to 3, against 14.3 and 16.7 us on the lifted core. After the injector released, VREF rang at about 220 kHz for about 15 us, and the supply rejection had a minimum of 5.7 to 7.7 dB at 224 kHz on all three. That frequency is the loop's phase crossover. In screening decks built from the loop bench, the gain margin there was 3.1 dB on attempts 2 and 3 against 6.0 dB on the lifted core, and a larger Miller capacitor hardly raised it (3.5 dB on attempt 2 with 71 um). Capacitance added at a, at b or between them lowered it further. The ring follows the gain margin, which the nulling resistor sets.

The gain margins below come from screening decks built from the loop bench, and the other rows of 140, 60 and 90 um with Cc of 58 um from the wake and loop benches' own decks run outside signoff. The rows of attempts 3 to 5 take their phase margins and wakes from the bench runs.

| Cc / Rz (um) | gain margin at ss_m40c_1v08 (dB) | phase margin at ss_m40c_1v08 (degrees) | wake at ss_m40c_1v08, PD / ramp (us) |
|---|---|---|---|
| 65 / 175 (attempt 3) | 3.1 | 66.4 | 24.9 / 24.3 |
| 65 / 140 | | | 16.8 / 16.5 |
| 65 / 120 (attempt 4) | 6.1 | 65.2 | 15.2 / 14.2 |
| 65 / 90 (attempt 5) | 7.3 | 57.1 | 14.0 / 15.3 |
| 65 / 60 | 7.1 | 47.6 | |
| 58 / 90 | 6.0 | 46.6 | |

Rz of 90 um keeps the phase margin above 50 degrees at every locked corner and brings both wakes under those of the lifted core. The rejection at ss_m40c_1v08 then has its minimum of 21.5 dB at 178 kHz, against 11.1 dB at the same frequency on the lifted core.

## 6 State

No attempt met the gain of 8 or the sigma of 6 mV. Attempt 5 is clearly better than the lifted core in gain (10.83 against about 15) and sigma (8.77 against 16.0 mV), meets the drift rows at the three locked corners, and at ss_m40c_1v08 its rejection (39.9 dB) and both wakes (14.0 and 15.3 us) are better than the lifted core's. The core was therefore redrawn for it (3d9e476). The drawn core holds 83 devices, and `PYTHON=python3 signoff run -j 2 signoff/sb_core.toml` on that commit ended in SIGNOFF PASS: DRC with no violation, LVS matching 83 devices and 14 ports, 1528 fF of extracted wiring, core_psrr_10k of 48.98, 39.59 and 51.13 dB at tt_27c_1v20, ss_m40c_1v08 and ff_85c_1v32, and the planted fault pair_drain_crossed caught by LVS.

The whole macro was then signed off with the redrawn core extracted and the other blocks from their schematics (`PYTHON=python3 signoff run -j 3 signoff/semper_bias.toml` on a600f7d, whose circuit and layout are those of 3d9e476). The run ended in SIGNOFF OPEN, with 41 of 43 rows met and the two rows that were already open on the lifted core missed. Its main figures are listed below.

| figure | tt_27c_1v20 | ss_m40c_1v08 | ff_85c_1v32 |
|---|---|---|---|
| drift after trim (ppm/C) | 26.0 | 91.8 | 127.0 |
| untrimmed sigma, 30 seeds (mV) | 7.75 | | |
| drift spread, 30 seeds (ppm/C) | 17.2 | | |
| wake after PD / after the ramp (us) | 14.3 / 14.6 | 16.3 / 15.7 | 15.4 / 15.4 |
| phase margin (degrees) | 60.6 | 57.1 | 62.1 |
| psrr_10k (dB) | 49.0 | 39.6 | 51.1 |
| enabled supply current (uA) | 10.94 | | |
| trim_centre, untrimmed VREF at code 16 (mV) | | 639.8 | 566.3 |
| accuracy_mismatch_corners, samples outside 598 to 602 mV | | 0 of 30 | 2 of 30 (588.3 and 597.8 mV) |

The stretch row drift_typical is met (26.0 against 40 ppm/C). On the lifted core the same corner rows left 1 sample out at ss and 12 at ff. The wake after PD at ss_m40c_1v08 is 16.3 us against 14.6 us on the lifted core extracted, because the extracted wiring adds to the overshoot that Rz damps. In the wake deck of this run, Rz of 70 um brought it to 14.5 us and the ramp wake to 15.9 us, but a screening deck of the schematic gave only 50.9 degrees of phase margin at ss_m40c_1v08 for that value, so Rz stays at 90 um. The supply current grew from 9.87 to 10.94 uA at typical, mostly by the five shift currents.

The sigma target needs the gain target, and the gain is held near 10.8 by the PTAT term at this pair density (section 3). The next step is a pair whose gate-source voltage is larger for the same slope, with the bow that it brings taken by the correction, and then the shift sinks and M2 at twice their area, with the loop's compensation checked again because their capacitance raises the loop gain near f_u.

## 7 With the PTAT share of the shift

The shift later grew to keep M1 at 4 VT at 85 C at ff with typical passives (the note on M1's headroom at 85 C): its leg share went from 2u to 2.3u, two PTAT units joined each source, the sinks grew to 6u/20u, R1 went to 286 um and R4 = R5 to 1100 um, and the OTA pair to 16u/5u. The gain at tt_27c_1v20 and code 16 is now 12.34, of which 6.86 comes from the CTAT side (4.01 through the shift, 1.56 through M2's gate-source voltage), 4.92 from the PTAT term and 0.58 from the correction (core_terms on the schematic, commit 0dbb8cc). The larger shift carries more of every offset into V(b). mismatch_terms on the same schematic gives a root sum of 12.41 mV, led by the shift sinks (8.11 mV), the pair (6.19 mV), the OTA pair (4.32 mV, from 3.00 with the 8 um channel) and the replicas and translinear loop (3.27 mV), and the full run of that commit measures 10.9 mV over 30 seeds. accuracy_mismatch_corners is still met there (598.33 to 601.49 mV at ss_m40c_1v08, 598.42 to 601.62 mV at ff_85c_1v32).
