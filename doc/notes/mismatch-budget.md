# Untrimmed mismatch budget

The untrimmed spread of VREF at code 16 decides how much of the trim range is left for process at the slow and fast corners. Its budget is 5.5 mV, one sigma, at 27 C and 1.2 V. The OTA and the mirror legs were resized against it with the design bench mismatch_terms, which gives each matched device group's share of the sigma before any mismatch run.

## 1 Method

mismatch_terms solves the macro's operating point at code 16, 27 C and 1.2 V from the state of a wake of its own, then steps every kit device of the analog blocks by one sigma of each local parameter of the kit, one at a time, and reads the change of VREF. The control logic is left out. A group's figure is the root sum of squares of its devices' steps, and sigma_rss_mv sums every step. Each device's area, threshold and current-factor sigma and its steps are written to terms.txt in the run folder. A step larger than 30 mV, VREF outside 558 to 652 mV or more than 0.5 % from the wake's, or VREF not returning to its value after the last step voids the run.

The sigmas below come from the kit's model files under libs.tech/ngspice/models, as the bench reads them on every run.

| device | parameter | one sigma | source |
|---|---|---|---|
| sg13_lv_nmos | threshold (delvto) | 3.9 mV / sqrt(W L in um2) | sg13g2_moslv_mismatch.lib |
| sg13_lv_pmos | threshold (delvto) | 2.2 mV / sqrt(W L) | sg13g2_moslv_mismatch.lib |
| sg13_lv_nmos, pmos | current factor (factuo) | 0.5 %, 0.33 % / sqrt(W L) | sg13g2_moslv_mismatch.lib |
| sg13_lv_nmos, pmos | width, length | 4 nm, 2 nm, whatever the size | sg13g2_moslv_mismatch.lib |
| rhigh | sheet resistance, width, length | 5 % / sqrt(W L), 0.01 um / sqrt(L), 0.01 um / sqrt(W) | resistors_mod.lib, applied by the r3_cmc switch sw_mman |

The 4 nm of width is absolute, so it dominates the current factor of every device under about 10 um wide.

The bench is run with:

    signoff sim -j 2 --samples 0 signoff/semper_bias.toml mismatch_terms --corner tt_27c_1v20

## 2 Gains

The gains that the plan assumed are about half of those of the built core. The steps of the resized design (mismatch_terms, tt_27c_1v20) give the following.

| source | gain to VREF, plan | gain to VREF, built |
|---|---|---|
| OTA input offset | 5.6 | 10.7 |
| a leg current | 9.8 mV per % (a to b) | 18 mV per % |
| b leg current | | 12 mV per %, opposite sign |
| output leg current | 6 mV per % | 6 mV per % |

The OTA offset therefore has to be near 0.2 mV, and each of the a and b legs near 0.1 %, to hold 2 to 3 mV of VREF.

## 3 Terms

The table below compares the first cut with the resized OTA and mirror. The core's groups (pair, replica_tl, r_core, r6) were not resized here and are given for the sum. The first-cut column comes from mismatch_terms on the first cut (commit 2374f2c), the resized column from the same bench on the sizes of section 4, both at tt_27c_1v20. The measured sigma is untrimmed_sigma, the sigma of vref_untrimmed_mv over 30 fixed seeds, from `signoff sim -j 2 --samples 30 signoff/semper_bias.toml trim --corner tt_27c_1v20`.

| figure | devices | first cut (mV) | resized (mV) | plan (mV) |
|---|---|---|---|---|
| sigma_ota_pair_mv | xmia, xmib | 5.36 | 2.10 | 2.8 for the whole OTA |
| sigma_ota_load_mv | xmla, xmlb, xmla2, xmlb2, xmu, xmu2 and their resistors | 16.16 | 3.31 | |
| sigma_ota_output_mv | tail, output stage, bias, compensation | 0.15 | 0.06 | |
| sigma_mirror_ab_mv | xmpa, xmpb | 7.28 | 2.85 | 2.0 |
| sigma_mirror_out_mv | xmpo1 to xmpo4 | 0.95 | 0.96 | 3.0 |
| sigma_pair_mv | M1 (8 units), M2 | 4.18 | 4.16 | 2.2 |
| sigma_replica_tl_mv | M6, M7, translinear loop, PTAT and reference copies | 2.28 | 2.24 | not budgeted |
| sigma_r_core_mv | R1 to R5 | 2.56 | 2.54 | 1.8 with R6 |
| sigma_r6_mv | R6 base and segments | 0.45 | 0.45 | |
| sigma_startup_mv, sigma_trim_switch_mv | start-up and trim switches | 0.02 | 0.02 | |
| sigma_rss_mv | all | 19.32 | 7.30 | 5.3 |
| untrimmed_sigma, 30 seeds | | 19.1 | 6.85 | 5.5 |

The root sum of squares agrees with the 30-seed sigma within the spread of a 30-sample estimate (about 13 %), which also checks the bench: the first cut's 19.1 mV against 19.32 mV, the resized 6.85 mV against 7.30 mV.

In the resized design every MOS group is dominated by threshold mismatch. The width step contributes 0.87 mV of the a and b legs' 2.85 mV and 0.65 mV of the pair's 4.16 mV.

## 4 Sizes

The OTA and mirror devices were sized by gm/I, area and ratios, so that the sizes hold when the branch current moves. The gm/I figures are at tt_27c_1v20 from the loop bench's operating point.

| device | size | gm/I (/V) | share of VREF sigma (mV) | reason |
|---|---|---|---|---|
| xmia, xmib | 16u/16u, wells on VDD | 19 | 1.48 each | near weak inversion; 20u/20u cost 9 degrees of phase margin at ss |
| xmla, xmlb, xmla2, xmlb2 | 4u/10u on 1 MOhm rhigh | 3.8 with the resistor | 1.16 to 1.20 each | degeneration, not area, lowers their gm (ota-load-capacitance note) |
| xrla, xrlb, xrla2, xrlb2 | 2u/1470u | | 0.44 to 0.46 each | 0.2 V at I_leg / 4 |
| xmu, xmu2 | 8u/20u | 14 | 1.48 each | no degeneration (fold-degeneration-offset note); larger ones slow du (compensation-wake-trade note) |
| xmpa, xmpb | 10u/25u | 8.7 | 2.4 (a), 1.6 (b) | gm/I near 9, 250 um2 each, 2 pF each on vg |
| xmpo1 to xmpo4 | 3.77u/10u | 8.7 | 0.48 each | smaller unit, 1.2 pF on vg (output-leg-channel-length note) |
| xmt | 2u/10u | | 0.01 | I_leg / 2, with 0.13 V of drain-source margin at ss, -40 C, 1.08 V |

The pair was later shortened to 16u/8u, because at 16u/16u its gate capacitance to the well cost supply rejection at ss (pair-well supply rejection note); mismatch_terms then gave 4.72 mV for the OTA pair at tt_27c_1v20 on the core of attempt 22 (lift sink mismatch note).

Scale the OTA's load resistors with the inverse of the tail current if the branch current moves, so that their drop stays near 0.2 V. The tail is a ratio of the mirror legs and moves with them.

## 5 Status

The resized OTA and mirror together count 4.9 mV (root sum of the OTA, mirror_ab and mirror_out groups), against 4.6 mV that the plan allotted to the same terms with its lower gains. The sum of 7.30 mV (6.85 mV measured) misses the 5.5 mV budget and the 6 mV target. The largest term left is M2's threshold (4.10 mV, 24 um2 at gm/I near 18), and the core's groups alone sum to 5.4 mV. Every trimmed sample at typical lands in 598.56 to 601.39 mV. With the sigmas below, code 0 leaves 4.4 sigma of room at ss_m40c_1v08 and code 31 leaves 5.2 sigma at ff_85c_1v32, against 1.4 and 1.8 sigma in the first cut.

The same trim run at ss_m40c_1v08 and ff_85c_1v32, which the project row accuracy_mismatch_corners judges, gave the following (`signoff sim -j 2 --samples 30 signoff/semper_bias.toml trim --corner C`):

| corner | untrimmed centre, no mismatch (mV) | untrimmed sigma (mV) | trimmed, 30 samples (mV) | codes used |
|---|---|---|---|---|
| tt_27c_1v20 | 600.09 | 6.85 | 598.56 to 601.39 | 11 to 22 |
| ss_m40c_1v08 | 624.67 | 6.77 | 598.55 to 601.53 | 4 to 14 |
| ff_85c_1v32 | 593.02 | 7.11 | 598.53 to 601.44 | 13 to 25 |

## 6 Other rows after the resize

The resize was checked against the rows it can move (schematic, code 16 unless stated).

| row | limit | tt_27c_1v20 | ss_m40c_1v08 | ff_85c_1v32 |
|---|---|---|---|---|
| phase margin (deg) | at least 50 | 66.1 | 60.2 | 65.2 |
| unity-gain frequency (kHz) | | 56 | 89 | 51 |
| PSRR at 10 kHz (dB) | at least 30 | 43.9 | 37.2 | 50.4 |
| PSRR at 1 MHz (dB) | stretch, at least 20 | 33.6 | 32.9 | 33.9 |
| wake after supply ramp, code 31 (us) | at most 25 | 22.1 | 23.9 | 22.1 |
| wake from PD, code 31 (us) | at most 25 | 18.5 | 19.6 | 19.1 |
| enabled supply current (uA) | at most 12 | 7.94 | | |
| power-down current (nA) | at most 200 | 8.1 | 1.2 | 149 |
| drift after trim (ppm/C) | at most 150 | 475 | 184 | 930 |

The eight output units add about 0.6 uA to the enabled current. The drift, which the core sets, read 517, 237 and 994 ppm/C in the first cut. The power-down current at ff_85c_1v32 rose from 129 to 149 nA and is above the plan's 100 nA budget, within the limit.

## 7 Design failures met

Each has its own note in this folder:
- ota-load-capacitance: area-sized loads put the da and db poles at the unity-gain frequency;
- fold-degeneration-offset: source resistors under xmu and xmu2 starved xmla2 of drain voltage;
- pair-well-supply-rejection: the pair's wells on the tail cost about 6 dB of rejection at 10 kHz;
- output-leg-channel-length: a shorter output unit raised k by 5 %;
- compensation-wake-trade: phase margin against the wake time at the slow corner.

## 8 Options held back

A wider and shorter pair (32u/8u, the same area) with Cc of 70 um and Rz of 150 um lowers sigma_ota_load_mv from 3.31 to 2.42 mV and sigma_rss_mv from 7.30 to 6.95 mV (mismatch_terms, tt_27c_1v20), with phase margins of 68, 62 and 65 degrees. It was not taken, because the wake after the supply ramp at ss_m40c_1v08 then reads 24.9 us against the limit of 25 us. It becomes available once the start-up releases earlier in the wake. Larger fold devices (xmu, xmu2 of 12u/30u) raise the phase margin to 68 degrees at ss but stretch the wake to 31.6 us there (compensation-wake-trade note).
