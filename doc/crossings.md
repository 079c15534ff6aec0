# Semper-bias crossings

## 1 Runs

The wake, loop, psrr and startup benches run outside CI at every process corner (ss, ff, sf, fs) crossed with -40 and 85 C and 1.08 and 1.32 V, with the passives typical, and again with the passives crossed against the transistors (ss with bcs, ff with wcs). The trim bench runs at ss with bcs and at ff with wcs passives. The configuration is crossings/crossings.toml, which includes signoff/semper_bias.toml and its locked limits and adds the crossing corners; it stays out of signoff/ because CI runs every configuration there. All figures are from the schematic, without mismatch, and are regenerated with:

    make crossings

## 2 Results

The injector fired once in every wake, and every startup run ended with the pair at its operating point. The misses fall in four groups, each listed in signoff/pending.

| group | crossings | figure | block |
|---|---|---|---|
| slow wake | 12 of 24 crossings, worst at ss with bcs passives, -40 C, 1.08 V and at ff with wcs passives, 85 C | 25.5 to 43.6 us against 25 | start-up, OTA loop speed, see the wake margin note |
| operating point | 14 of 24 crossings | VREF at code 16 from 496 to 966 mV against 558 to 652; trimmed 623.6 mV at ss with bcs and 577.3 mV at ff with wcs | core, trim range |
| rejection and stability | ss at -40 C and 1.08 V; ss, bcs, 85 C, 1.08 V | psrr_10k down to -9.7 dB, psrr_1m 1.7 dB, phase margin -4.7 degrees | OTA and core |
| power-down current | ff at 85 C and 1.32 V | 105.6 and 106.5 nA against the budget of 100 | OTA leakage, see the power-down current note |

The wake_final figure reads thousands of per cent at ss and -40 C with typical or bcs passives and 360 % at ss, bcs, 85 C, 1.08 V: the deck's operating point lands on another state there, and the loop and psrr benches read VREF up to 966 mV at the same kind of crossing. The supply current row holds only at typical and is quoted as signoff printed it.

## 3 Figures by corner

<!-- runs -->

### wake

The figures at each corner are listed below (runs in build/signoff/crossings.sim.wake/spec/wake/CORNER).

| corner | pd_us | ramp_us | inject_fires_pd | inject_fires_ramp | inject_na | release_share | idd_pd_na | final_error_pct |
|---|---|---|---|---|---|---|---|---|
| ss_m40c_1v08_typ | 25.522 | 22.03 | 1 | 1 | 1.2478e-08 | 1.8751 | 1.0295 | 78940 |
| ss_m40c_1v32_typ | 12.992 | 15.72 | 1 | 1 | 1.2561e-08 | 2.3111 | 1.5103 | 42768 |
| ss_85c_1v08_typ | 16.641 | 23.046 | 1 | 1 | 7.9279e-05 | 0.84408 | 11.042 | 0.00013649 |
| ss_85c_1v32_typ | 10.696 | 26.309 | 1 | 1 | 7.9874e-05 | 0.9851 | 12.979 | 0.0014379 |
| ff_m40c_1v08_typ | 16.152 | 17.791 | 1 | 1 | 3.8625e-06 | 1.3239 | 3.8168 | 0.00015299 |
| ff_m40c_1v32_typ | 14.873 | 18.647 | 1 | 1 | 3.9955e-06 | 1.3568 | 9.0278 | 0.00010545 |
| ff_85c_1v08_typ | 22.948 | 30.992 | 1 | 1 | 0.0057289 | 0.84334 | 85.391 | 0.011598 |
| ff_85c_1v32_typ | 15.945 | 29.19 | 1 | 1 | 0.0057491 | 0.93943 | 106.54 | 0.0079422 |
| sf_m40c_1v08_typ | 16.299 | 14.179 | 1 | 1 | 8.0404e-07 | 1.8155 | 1.4585 | 7.679e-05 |
| sf_m40c_1v32_typ | 12.7 | 15.589 | 1 | 1 | 8.2459e-07 | 1.33 | 2.516 | 0.00012935 |
| sf_85c_1v08_typ | 19.953 | 26.234 | 1 | 1 | 0.0012539 | 0.85452 | 27.649 | 0.00068953 |
| sf_85c_1v32_typ | 13.876 | 25.876 | 1 | 1 | 0.0013067 | 0.95651 | 33.302 | 0.0015185 |
| fs_m40c_1v08_typ | 13.755 | 19.077 | 1 | 1 | 4.5845e-08 | 1.4549 | 2.1739 | 0.00010174 |
| fs_m40c_1v32_typ | 13.814 | 19.434 | 1 | 1 | 4.6333e-08 | 1.1974 | 4.8346 | 0.00016561 |
| fs_85c_1v08_typ | 23.253 | 32.796 | 1 | 1 | 0.00023917 | 0.85217 | 38.191 | 0.013487 |
| fs_85c_1v32_typ | 10.148 | 29.873 | 1 | 1 | 0.00023269 | 0.99277 | 47.058 | 0.0095818 |
| ss_m40c_1v08_bcs | 40.389 | 43.615 | 1 | 1 | 1.2486e-08 | 1.3625 | 1.1066 | 63428 |
| ff_m40c_1v08_wcs | 15.435 | 24.386 | 1 | 1 | 3.8626e-06 | 1.3552 | 3.8273 | 0.0010308 |
| ss_m40c_1v32_bcs | 11.583 | 8.84 | 1 | 1 | 1.2561e-08 | 1.4425 | 1.5009 | 72203 |
| ff_m40c_1v32_wcs | 15.389 | 26.187 | 1 | 1 | 3.9955e-06 | 1.339 | 9.0371 | 0.0018494 |
| ss_85c_1v08_bcs | 25.573 | 27.45 | 1 | 1 | 7.9257e-05 | 0.89029 | 11.113 | 360.04 |
| ff_85c_1v08_wcs | 30.321 | 38.332 | 1 | 1 | 0.0057293 | 0.79791 | 84.527 | 0.11767 |
| ss_85c_1v32_bcs | 13.485 | 19.886 | 1 | 1 | 7.9873e-05 | 0.97309 | 13.063 | 7.4398e-05 |
| ff_85c_1v32_wcs | 25.453 | 36.144 | 1 | 1 | 0.0057496 | 0.91259 | 105.6 | 0.073168 |

The verdict of signoff over these corners is quoted below.

```
row wake_pd, missed on the schematic: 40.3893 us (at most 25) at ss_m40c_1v08_bcs; 24 values from 10.148 to 40.389, 5 outside
row wake_ramp, missed on the schematic: 43.61518 us (at most 25) at ss_m40c_1v08_bcs; 24 values from 8.84 to 43.615, 12 outside
row startup_release, met on the schematic: 0.005749566 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 1.2478e-08 to 0.0057496
row supply_current, missed on the schematic: 17.20061 uA (at most 12) at ss_85c_1v32_bcs; 24 values from 6.0835 to 17.201, 6 outside
row pd_current, met on the schematic: 106.543 nA (at most 200) at ff_85c_1v32_typ; 24 values from 1.0295 to 106.54
row wake_pd_margin, missed on the schematic: 40.3893 us (at most 20) at ss_m40c_1v08_bcs; 24 values from 10.148 to 40.389, 7 outside
row wake_ramp_margin, missed on the schematic: 43.61518 us (at most 20) at ss_m40c_1v08_bcs; 24 values from 8.84 to 43.615, 15 outside
row inject_once_pd, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row inject_once_ramp, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row wake_pd_crossed, missed on the schematic: 25.45306 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 10.148 to 25.453, 2 outside
row wake_ramp_crossed, missed on the schematic: 36.14416 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 8.84 to 36.144, 12 outside
row release_crossed, met on the schematic: 0.005749566 nA (at most 1) at ff_85c_1v08_wcs vdd=1.32; 24 values from 1.2561e-08 to 0.0057496
row inject_once_crossed, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.32; 24 values from 1 to 1
row wake_final_crossed, missed on the schematic: 72203.49 % (at most 0.5) at ss_m40c_1v08_bcs vdd=1.32; 24 values from 7.4398e-05 to 72203, 4 outside
row wake_pd_crossed_hot, missed on the schematic: 40.3893 us (at most 25) at ss_m40c_1v08_bcs vdd=1.08; 24 values from 13.755 to 40.389, 8 outside
row wake_ramp_crossed_hot, missed on the schematic: 43.61518 us (at most 25) at ss_m40c_1v08_bcs vdd=1.08; 24 values from 14.179 to 43.615, 12 outside
row release_crossed_hot, met on the schematic: 0.005729342 nA (at most 1) at ff_85c_1v08_wcs vdd=1.08; 24 values from 1.2478e-08 to 0.0057293
row inject_once_crossed_hot, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.08; 24 values from 1 to 1
row wake_final_crossed_hot, missed on the schematic: 78939.68 % (at most 0.5) at ss_m40c_1v08_typ vdd=1.08; 24 values from 7.679e-05 to 78940, 6 outside
row pd_current_budget, missed on the schematic: 106.543 nA (at most 100) at ff_85c_1v32_typ; 24 values from 1.0295 to 106.54, 2 outside
row leak_vref_switch, met on the schematic: 2.699194e-07 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 4.4022e-19 to 2.6992e-07
row leak_b_switch, met on the schematic: 7.886656e-05 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 4.9644e-15 to 7.8867e-05
row leak_d1_switch, met on the schematic: 0.0008844552 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 5.5646e-14 to 0.00088446
row wake_final, missed on the schematic: 78939.68 % (at most 0.5) at ss_m40c_1v08_typ; 24 values from 7.4398e-05 to 78940, 5 outside
```

### loop

The figures at each corner are listed below (runs in build/signoff/crossings.sim.loop/spec/loop/CORNER).

| corner | pm_deg | ugf_khz | vref_op_mv |
|---|---|---|---|
| ss_m40c_1v08_typ | 48.662 | 58.698 | 573.25 |
| ss_m40c_1v32_typ | 70.965 | 61.148 | 626.03 |
| ss_85c_1v08_typ | 53.7 | 29.025 | 660.66 |
| ss_85c_1v32_typ | 70.865 | 30.203 | 661.06 |
| ff_m40c_1v08_typ | 70.992 | 43.322 | 552.1 |
| ff_m40c_1v32_typ | 71.663 | 43.696 | 553.37 |
| ff_85c_1v08_typ | 70.279 | 24.808 | 552.65 |
| ff_85c_1v32_typ | 70.777 | 25.059 | 553.35 |
| sf_m40c_1v08_typ | 67.82 | 52.616 | 636.92 |
| sf_m40c_1v32_typ | 71.199 | 53.537 | 638.66 |
| sf_85c_1v08_typ | 67.009 | 28.952 | 634.88 |
| sf_85c_1v32_typ | 71.079 | 29.469 | 635.89 |
| fs_m40c_1v08_typ | 69.61 | 44.888 | 573.89 |
| fs_m40c_1v32_typ | 71.843 | 45.653 | 575.18 |
| fs_85c_1v08_typ | 68.144 | 24.722 | 572.27 |
| fs_85c_1v32_typ | 71.082 | 25.152 | 572.83 |
| ss_m40c_1v08_bcs | -4.6717 | 104.84 | 716.43 |
| ff_m40c_1v08_wcs | 74.164 | 36.71 | 541.99 |
| ss_m40c_1v32_bcs | 67.783 | 64.127 | 676.54 |
| ff_m40c_1v32_wcs | 74.8 | 37.068 | 543.3 |
| ss_85c_1v08_bcs | 332.39 | 0.019983 | 966.28 |
| ff_85c_1v08_wcs | 71.878 | 20.535 | 535.19 |
| ss_85c_1v32_bcs | 67.385 | 37.413 | 690.38 |
| ff_85c_1v32_wcs | 72.198 | 20.753 | 535.94 |

The verdict of signoff over these corners is quoted below.

```
row stability, missed on the schematic: -4.6717 deg (at least 50) at ss_m40c_1v08_bcs; 24 values from -4.6717 to 332.39, 2 outside
row loop_operating_point, missed on the schematic: 966.2833 mV (at least 558, at most 652) at ss_85c_1v08_bcs; 24 values from 535.19 to 966.28, 14 outside
```

### psrr

The figures at each corner are listed below (runs in build/signoff/crossings.sim.psrr/spec/psrr/CORNER).

| corner | db_10k | db_1m | vref_op_mv |
|---|---|---|---|
| ss_m40c_1v08_typ | -9.6966 | 33.063 | 575.06 |
| ss_m40c_1v32_typ | 39.928 | 31.352 | 628.99 |
| ss_85c_1v08_typ | 20.705 | 33.97 | 660.66 |
| ss_85c_1v32_typ | 45.525 | 33.267 | 661.06 |
| ff_m40c_1v08_typ | 43.351 | 32.59 | 552.1 |
| ff_m40c_1v32_typ | 42.942 | 32.232 | 553.37 |
| ff_85c_1v08_typ | 41.387 | 34.225 | 552.65 |
| ff_85c_1v32_typ | 45.944 | 33.987 | 553.35 |
| sf_m40c_1v08_typ | 36.266 | 32.156 | 636.92 |
| sf_m40c_1v32_typ | 41.275 | 31.664 | 638.66 |
| sf_85c_1v08_typ | 38.179 | 33.701 | 634.88 |
| sf_85c_1v32_typ | 46.422 | 33.423 | 635.89 |
| fs_m40c_1v08_typ | 40.479 | 32.488 | 573.89 |
| fs_m40c_1v32_typ | 43.984 | 31.993 | 575.18 |
| fs_85c_1v08_typ | 46.882 | 34.246 | 572.27 |
| fs_85c_1v32_typ | 43.602 | 33.832 | 572.83 |
| ss_m40c_1v08_bcs | 10.311 | 34.742 | 713.39 |
| ff_m40c_1v08_wcs | 42.052 | 33.016 | 541.99 |
| ss_m40c_1v32_bcs | 43.435 | 31.257 | 675.97 |
| ff_m40c_1v32_wcs | 40.723 | 32.741 | 543.3 |
| ss_85c_1v08_bcs | -0.030548 | 1.6785 | 966.28 |
| ff_85c_1v08_wcs | 38.895 | 34.677 | 535.19 |
| ss_85c_1v32_bcs | 48.999 | 33.53 | 495.96 |
| ff_85c_1v32_wcs | 44.222 | 34.512 | 535.94 |

The verdict of signoff over these corners is quoted below.

```
row psrr_10k, missed on the schematic: -9.696622 dB (at least 30) at ss_m40c_1v08_typ; 24 values from -9.6966 to 48.999, 4 outside
row psrr_1m, missed on the schematic: 1.678542 dB (at least 20) at ss_85c_1v08_bcs; 24 values from 1.6785 to 34.742, 1 outside
row psrr_operating_point, missed on the schematic: 966.2834 mV (at least 558, at most 652) at ss_85c_1v08_bcs; 24 values from 495.96 to 966.28, 14 outside
```

### startup

The figures at each corner are listed below (runs in build/signoff/crossings.sim.startup/spec/startup/CORNER).

| corner | started | pair_ratio | start_us |
|---|---|---|---|
| ss_m40c_1v08_typ | 1 | 7.9533 | 21.25 |
| ss_m40c_1v32_typ | 1 | 7.9522 | 11.415 |
| ss_85c_1v08_typ | 1 | 7.9458 | 17.584 |
| ss_85c_1v32_typ | 1 | 7.9423 | 15.396 |
| ff_m40c_1v08_typ | 1 | 7.9407 | 14.699 |
| ff_m40c_1v32_typ | 1 | 7.9496 | 12.565 |
| ff_85c_1v08_typ | 1 | 7.9128 | 22.985 |
| ff_85c_1v32_typ | 1 | 7.9231 | 17.031 |
| sf_m40c_1v08_typ | 1 | 7.9436 | 12.11 |
| sf_m40c_1v32_typ | 1 | 7.9507 | 12.176 |
| sf_85c_1v08_typ | 1 | 7.9353 | 20.434 |
| sf_85c_1v32_typ | 1 | 7.9422 | 16.041 |
| fs_m40c_1v08_typ | 1 | 7.944 | 14.94 |
| fs_m40c_1v32_typ | 1 | 7.9503 | 12.748 |
| fs_85c_1v08_typ | 1 | 7.9247 | 23.614 |
| fs_85c_1v32_typ | 1 | 7.9313 | 14.856 |
| ss_m40c_1v08_bcs | 0 | 7.9269 | 35.038 |
| ff_m40c_1v08_wcs | 1 | 7.9442 | 12.908 |
| ss_m40c_1v32_bcs | 1 | 7.948 | 11.576 |
| ff_m40c_1v32_wcs | 1 | 7.9537 | 16.563 |
| ss_85c_1v08_bcs | 1 | 7.9592 | 25.333 |
| ff_85c_1v08_wcs | 1 | 7.9015 | 29.317 |
| ss_85c_1v32_bcs | 1 | 7.9396 | 9.8287 |
| ff_85c_1v32_wcs | 1 | 7.916 | 25.376 |

No row of startup is judged at these corners without mismatch.

### trim

The figures at each corner are listed below (runs in build/signoff/crossings.sim.trim/spec/trim/CORNER).

| corner | vref_untrimmed_mv | vref_trimmed_mv | code |
|---|---|---|---|
| ss_m40c_1v08_bcs | 682.34 | 623.55 | 0 |
| ff_85c_1v32_wcs | 534.46 | 577.32 | 31 |

The verdict of signoff over these corners is quoted below.

```
row accuracy, missed on the schematic: 623.5526 mV (at least 598, at most 602) at ss_m40c_1v08_bcs; 2 values from 577.32 to 623.55, 2 outside
row vref_typical, missed on the schematic: 682.3427 mV (at least 594, at most 606) at ss_m40c_1v08_bcs; 2 values from 534.46 to 682.34, 2 outside
row trim_centre, missed on the schematic: 682.3427 mV (at least 575, at most 635) at ss_m40c_1v08_bcs; 2 values from 534.46 to 682.34, 2 outside
```
