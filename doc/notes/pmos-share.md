# pMOS share of the untrimmed VREF

The untrimmed VREF at code 16 follows the MOS corner through two terms. The larger is the threshold of M2, which the technique carries into VREF (the Semper-bias architecture, section 4.1), and which the bench pmos_share puts at about +-60 mV at ss and ff. The smaller enters through the pMOS devices, mainly the ratio of the output leg to the a leg of sb_mirror, which sets the current that R6 turns into VREF. The output leg is built from narrow units so that this ratio rises with pMOS speed by a chosen amount, and at the kit's skewed corners that rise cancels the part of the nMOS term that the skew carries along.

The figures below are at 27 C and 1.2 V with typical passives. The trim bench runs with the extracted core, and the pmos_share, ota_offset and mismatch_terms benches run on the schematic, which reads about 3.5 mV above the extracted core at each corner. The commands are listed in section 6.

## 1 What moves with the pMOS corner

The kit's sf and fs corners are not the nMOS of ss and ff paired with the other pMOS. In the kit's corner library for the lv devices, the nMOS of sf sits halfway between tt and ss (dphibo 1.099 against 0.992 and 1.207), and the pMOS of sf halfway between tt and ff (1.070 against 0.905 and 1.235). fs is the mirror case. Going from ss to sf therefore moves the nMOS half a step towards fast and the pMOS one and a half steps towards fast. pmos_share separates the two by moving only the pMOS, then only the nMOS, of the macro's blocks to tt.

The table below gives both shares and the OTA and mirror figures of ota_offset on the merged tree before this work (commit 1ed6da3).

| figure | ss | sf | fs | ff |
|---|---|---|---|---|
| VREF, schematic (mV) | 660.36 | 635.84 | 571.42 | 548.52 |
| nMOS share (mV) | +61.04 | +30.61 | -29.58 | -59.27 |
| pMOS share (mV) | -3.43 | +2.56 | -1.67 | +5.06 |
| OTA input offset, V(a) - V(b) (mV) | -0.121 | -0.126 | -0.102 | -0.110 |
| gain from the OTA input to VREF | -16.7 | -17.0 | -17.3 | -17.5 |
| OTA offset at VREF (mV) | 2.03 | 2.14 | 1.76 | 1.93 |
| output leg / a leg current | 3.9495 | 3.9774 | 3.9620 | 3.9957 |
| I_REF / 8 copy / a leg current | 0.14355 | 0.14898 | 0.14523 | 0.15193 |

At the schematic, the 24.52 mV between ss and sf is 30.43 mV of nMOS share less 5.99 mV of pMOS share, and the 22.90 mV between fs and ff is 29.69 mV of nMOS less 6.73 mV of pMOS (the extracted core gives 24.57 and 22.93 mV). The two shares add to within 0.1 mV of the total. The OTA's systematic offset does not move with the pMOS corner. It stays within -0.10 and -0.13 mV, and its part of VREF changes by 0.11 mV from ss to sf and by 0.17 mV from fs to ff. The fold copies without offset at every corner (o1 sits 28.5 to 35.0 mV above du). The term that does move is the ratio of the output leg to the a leg, by +0.70 % from ss to sf and +0.85 % from fs to ff, about 4.3 and 5.2 mV of VREF at 6.2 mV per %. The core's I_REF / 8 copy (xmpr, 1u/20u) moves by 3.8 and 4.6 %, and makes most of the rest. It lies in sb_core and is not changed here.

Holding the pMOS term at zero would therefore leave about 30 mV between ss and sf and between fs and ff. Both differences fall to zero when the pMOS share reaches about 20 mV at the pMOS edges (ss and ff) and 10 mV at sf and fs, against the nMOS. The four plain corners then span about 80 mV at the schematic instead of 112 mV. In a linear model of the two shares that is also the smallest span a term of this kind can give at these corners, because any larger term turns sf and fs into the extremes.

## 2 Output leg

The kit's pMOS threshold has a width term (dphibw) that changes sign between the corners, -4.99 at ss and +3.92 at ff against -1.58 at tt, and scales with 1 / W. A 10u leg barely feels it, and a channel under 1 um moves by several percent of current more than the legs from the slow to the fast pMOS. The output ratio of a leg built from such units rises with pMOS speed. The width sets the size of the term (a narrower unit gives more), the unit count sets the ratio, and the channel length of the units sets the ratio's temperature slope.

Short stacked units are needed for the slope. A narrow channel carries more current per W/L than the 25 um legs, so its threshold sits lower, and that offset makes the ratio fall with temperature. Single 0.9u/9.45u units (attempt 3) raised the drift at tt_27c_1v20 from 79 to 200 ppm/C, with VREF after trim falling from 610.0 mV at -40 C to 595.0 mV at 85 C. Units of 2.5 um stacked three or four high (attempts 4 and 7) give 35 to 87 ppm/C at the three locked corners, against 57 to 131 ppm/C before, and the stack keeps the output resistance of a long channel.

The stack's inner nodes float in power-down, when vg sits at VDD and every unit is off. With them floating, the drift bench's operating point at ss_m40c_1v08 fell back to a transient in attempts 2 and 6, so those runs give no drift figure there. The columns share their inner nodes, and each shared node has an nMOS keeper from VDD whose gate is vg. It conducts only while vg sits near VDD and is cut off by its source and body bias once the core runs.

The table below gives the ratio of the output leg to the a leg (ota_offset, schematic) at each corner.

| attempt | output leg | ss | sf | fs | ff | ss to sf | fs to ff |
|---|---|---|---|---|---|---|---|
| before | 4 x 3.77u/10u | 3.9495 | 3.9774 | 3.9620 | 3.9957 | +0.70 % | +0.85 % |
| 1 | 13 columns of 3 x 0.93u/3u | 3.8701 | 4.0207 | 3.9124 | 4.1010 | +3.89 % | +4.82 % |
| 2 | 14 columns of 3 x 0.86u/3u | 3.8800 | 4.0456 | 3.9264 | 4.1339 | +4.27 % | +5.28 % |
| 3 | 14 x 0.9u/9.45u | 3.8806 | 4.0457 | 3.9334 | 4.1374 | +4.25 % | +5.19 % |
| 4 | 12 columns of 3 x 0.84u/2.5u, shared nodes | 3.8778 | 4.0463 | 3.9238 | 4.1354 | +4.35 % | +5.39 % |
| 6 | 16 columns of 4 x 0.84u/2.5u, shared nodes | 3.8771 | 4.0451 | 3.9213 | 4.1325 | +4.33 % | +5.39 % |

## 3 Attempts

Every attempt is a commit on the branch pmos-share. The table below gives the untrimmed VREF at code 16 at the four plain corners (27 C, 1.2 V, typical passives, extracted core), its differences, the untrimmed sigma over 30 fixed seeds at tt_27c_1v20, and the locked rows at tt_27c_1v20, ss_m40c_1v08 and ff_85c_1v32 in that order. The wake figures are at ss_m40c_1v08, after the supply ramp and after PD falls. A dash marks a run that gave no figure, and section 6 names every run.

| attempt | commit | change | VREF ss / sf / fs / ff (mV) | ss - sf (mV) | fs - ff (mV) | sigma (mV) | drift (ppm/C) | psrr_10k (dB) | phase margin (deg) | wake ramp / PD (us) | runs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| before | 1ed6da3 | merged tree | 656.83 / 632.26 / 567.81 / 544.88 | 24.57 | 22.93 | 16.0 | 57.0 / 124.7 / 131.2 | 41.0 / 33.2 / 43.6 | 71.1 / 66.8 / 68.0 | 17.06 / 14.57 | pw_a0, share_a0, terms_a0, sigma_a0, locked_a0 |
| 1 | 2b7a602 | OTA loads xmla, xmlb, xmla2 and xmlb2 from 4u/10u to 6u/10u, output leg 13 columns of 3 x 0.93u/3u | 643.66 / 639.14 / 560.75 / 559.16 | 4.52 | 1.59 | 16.6 | 68.2 / 81.4 / 75.4 | 41.5 / 33.7 / 43.6 | 70.3 / 65.4 / 67.5 | 18.42 / 15.59 | pw_a1, share_a1, terms_a1, sigma_a1, locked_a1, locked_a1b |
| 2 | 2741d8b | output leg 14 columns of 3 x 0.86u/3u | 645.30 / 643.09 / 562.75 / 563.61 | 2.21 | -0.86 | 17.7 | 79.1 / - / 66.7 | 41.5 / 33.6 / 43.6 | 70.3 / 65.4 / 67.5 | 18.35 / 15.57 | pw_a2, share_a2, terms_a2, sigma_a2, locked_a2 |
| 3 | 583950c | output leg 14 x 0.9u/9.45u, unstacked | 645.42 / 643.11 / 563.77 / 564.10 | 2.31 | -0.33 | 17.5 | 200.0 / 213.8 / 122.4 | 41.1 / 33.4 / 43.6 | 70.2 / 65.2 / 67.4 | 17.32 / 14.20 | pw_a3, share_a3, terms_a3, sigma_a3, locked_a3 |
| 4 | e50e84c | output leg 12 columns of 3 x 0.84u/2.5u on shared inner nodes | 644.93 / 643.18 / 562.37 / 563.81 | 1.75 | -1.44 | 17.1 | 47.8 / 52.4 / 79.6 | 40.9 / 33.5 / 43.2 | 70.6 / 66.0 / 67.7 | 18.82 / 15.54 | pw_a4, share_a4, terms_a4, sigma_a4, locked_a4 |
| 5 | 0bdaf60 | xmu and xmu2 from 8u/20u to 12u/30u, a and b legs from 10u/25u to 12.1u/30u, output leg 16 columns of 4 x 0.84u/2.5u | 644.63 / 642.73 / 561.86 / 562.94 | 1.90 | -1.08 | not run | - / - / - | 46.5 / 25.1 / 49.5 | 76.9 / 62.2 / 77.7 | 36.25 / 27.86 | pw_a5, terms_a5, locked_a5 |
| 6 | bab55b3 | xmu, xmu2 and the a and b legs back as in attempt 4, output leg as in attempt 5 | 644.80 / 642.99 / 562.01 / 563.40 | 1.81 | -1.39 | 13.1 | 34.6 / - / 87.3 | 42.0 / 33.8 / 43.8 | 70.1 / 65.1 / 67.3 | 17.44 / 14.40 | pw_a6, share_a6, terms_a6, sigma_a6, locked_a6, check_a6b |
| 7 | 48d82a7, 23d67f8 | nMOS keepers on the three shared inner nodes, then renamed for mismatch_terms | 644.80 / 642.99 / 562.01 / 563.40 | 1.81 | -1.39 | 18.4 | 34.6 / 37.8 / 87.3 | 42.0 / 33.8 / 43.8 | 70.1 / 65.0 / 67.3 | 17.42 / 14.42 | pw_a7, pw_a7b, share_a7, terms_a7b, sigma_a7, locked_a7 |

The dashes of attempts 2 and 6 are the drift bench at ss_m40c_1v08, whose operating point fell back to a transient (section 2). In attempt 5 the drift bench stopped at every corner because VREF at the trimmed code no longer settled to the value of the trim search, and the 30-seed run was stopped once the wake and the rejection had failed. Attempt 7 is kept. Its runs were made on commit 48d82a7 except pw_a7b and terms_a7b, which ran on 23d67f8 (the keepers renamed, electrically the same, and pw_a7b equal to pw_a7 to 0.01 mV).

The limits are 150 ppm/C for drift, 30 dB for psrr_10k, 50 degrees for the phase margin and 25 us for either wake. Attempt 5 lost the wake and the rejection at 10 kHz, and attempt 3 the drift at tt_27c_1v20 and ss_m40c_1v08.

## 4 Mismatch

mismatch_terms steps each device by one sigma of each local parameter and gives each group's share of the untrimmed sigma at tt_27c_1v20 (schematic). The table below gives the groups of the OTA and the mirror legs, the root sum of those four, and the root sum of every group.

| attempt | ota_pair | ota_load | mirror_ab | mirror_out | four groups | every group |
|---|---|---|---|---|---|---|
| before | 4.72 | 4.24 | 4.23 | 0.94 | 7.68 | 19.33 |
| 1 | 4.72 | 3.89 | 4.23 | 1.19 | 7.53 | 19.27 |
| 2 | 4.74 | 3.91 | 4.25 | 1.20 | 7.57 | 19.37 |
| 3 | 4.70 | 3.88 | 4.21 | 1.18 | 7.50 | 19.19 |
| 4 | 4.75 | 3.92 | 4.26 | 1.42 | 7.62 | 19.41 |
| 5 | 4.77 | 3.34 | 3.54 | 1.08 | 6.90 | 19.17 |
| 6 | 4.76 | 3.93 | 4.27 | 1.08 | 7.58 | 19.44 |
| 7 | 4.76 | 3.93 | 4.27 | 1.08 | 7.58 | 19.44 |

In the kept design the four groups come to 7.58 mV against 7.68 mV before. The first cut's loads of 6u/10u, against 4u/10u before, take ota_load from 4.24 to 3.93 mV, and the narrow output leg raises mirror_out from 0.94 to 1.08 mV. The largest of the OTA's own terms are the pair (3.3 mV each, 0.19 mV of threshold sigma) and the fold masters xmu and xmu2 (1.9 mV each). Attempt 5 took xmu and xmu2 to 12u/30u and the a and b legs to 12.1u/30u, which brought those four groups from 7.62 to 6.90 mV. The added gate area on du and vg slowed the wake at ss_m40c_1v08 to 36.2 us after the ramp, pulled the start-up release down to 0.34 of the settled current, and lowered the rejection at 10 kHz there to 25.1 dB. With the a and b legs back at 10u/25u and xmu and xmu2 still at 12u/30u (run check_a6), the same figures were 24.5 us and 25.2 dB, with the injector firing twice, so the fold masters alone cost the rejection. They are back at 8u/20u. The pair cannot grow either, because its gate-to-well capacitance couples the supply into a and b (pair-well-supply-rejection note), and the rejection at ss_m40c_1v08 has only 3.8 dB to spare.

The 30-seed sigma moves by up to 5 mV between attempts whose terms agree within 0.3 mV. It read 13.1 mV in attempt 6 and 18.4 mV in attempt 7, which added only the three keepers, because a change in the device count shifts every later device's draw. The standard error of a sigma from 30 samples is about 13 %, so the terms are the figure to size against. The sum of every group is near 19 mV and is set by the core (replica_tl 14.5 mV, pair 9.7 mV).

## 5 Limits

The cancellation rests on two properties of the kit's corner files: the width term of the pMOS threshold, and the pairing of a half nMOS step with a pMOS step in sf and fs. The pMOS share of the kept design is itself larger than before, about -16 mV at ss and +24 mV at ff (pmos_share, schematic). A wafer whose pMOS sits at its slow or fast edge with a typical nMOS would see that share in full, -16 or +24 mV against -3 or +5 mV before. The kit's mismatch model is local and does not show it.

With attempt 7 the four plain corners span 562.01 to 644.80 mV at the extracted core, a ratio of 1.147 against the trim's 1.168, and the row accuracy_plain_corners is met at all four (599.54 to 601.58 mV after trim), where ff missed it before at 588.54 mV. The untrimmed VREF at tt_27c_1v20 is 599.44 mV. The added gate area is small. On vg the output leg holds 134 um2 and the keepers 3 um2, against 151 um2 before. On da and on db the wider loads add 40 um2 each, and the phase margin fell by 0.7 to 1.8 degrees at the three locked corners. The wake at ss_m40c_1v08 takes 0.36 us longer after the ramp and 0.15 us less after PD. The power-down current at ff_85c_1v32 rose from 79.0 to 85.3 nA, within the project's 100 nA budget, and it had already risen with attempt 1.

The following were not run on attempt 7: the trim bench with the crossed passives (ss with bcs, ff with wcs), the crossings of the wake, loop, psrr and recover benches, the startup yield, the recover bench, the 30-seed drift spread and the 30-seed accuracy at ss_m40c_1v08 and ff_85c_1v32, and a full signoff run.

## 6 Runs

Every run lies in its own folder under /work/runs/ota, named after the bench and the attempt (pw_a4, locked_a4 and so on). a0 is the tree before the first cut, commit 1ed6da3. The commands below were run from the worktree root.

| run | command |
|---|---|
| pw_aN | signoff sim signoff/process_window.toml trim --corner ss_27c_1v20,sf_27c_1v20,fs_27c_1v20,ff_27c_1v20 -j 3 |
| share_aN | signoff sim --schematic crossings/crossings.toml pmos_share ota_offset --corner ss_m40c_1v08_typ,sf_m40c_1v08_typ,fs_m40c_1v08_typ,ff_m40c_1v08_typ,tt_27c_1v20 -j 3 |
| terms_aN | signoff sim --schematic signoff/semper_bias.toml mismatch_terms --corner tt_27c_1v20 -j 1 |
| sigma_aN | signoff sim signoff/semper_bias.toml trim --corner tt_27c_1v20 --samples 30 -j 2 |
| locked_aN | signoff sim signoff/semper_bias.toml drift psrr loop wake --corner tt_27c_1v20,ss_m40c_1v08,ff_85c_1v32 --samples 0 -j 3 |
| check_a6, check_a6b | signoff sim signoff/semper_bias.toml psrr wake --corner ss_m40c_1v08 --samples 0 -j 2 |

The crossings configuration holds no plain corner at 27 C and 1.2 V. The benches pmos_share and ota_offset set 27 C and 1.2 V themselves and check the temperature in the log, so the crossing corners with typical passives at -40 C and 1.08 V stand for the plain corners there. check_a6 ran on an uncommitted tree on branch pmos-share (commit 0bdaf60 with the a and b legs back at 10u/25u), and check_a6b on the tree of commit bab55b3 before it was committed. Some runs used -j 2 where the table says -j 3, to stay within three cores. For attempt 1 the wake figures come from a run without --samples 0 (locked_a1), which was stopped during the drift bench's mismatch samples, and the drift, psrr and loop figures from locked_a1b with --samples 0.
