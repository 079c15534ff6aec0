# Semper-bias crossings

## 1 Runs

The wake, loop, psrr and startup benches run outside CI at every process corner (ss, ff, sf, fs) crossed with -40 and 85 C and 1.08 and 1.32 V, with the passives typical, and again with the passives crossed against the transistors (ss with bcs, ff with wcs). The trim bench runs at ss with bcs and at ff with wcs passives. The configuration is crossings/crossings.toml, which includes signoff/semper_bias.toml and its locked limits and adds the crossing corners; it stays out of signoff/ because CI runs every configuration there. All figures are from the schematic, without mismatch, and are regenerated with:

    make crossings

## 2 Results

The injector fired once in every wake, and every startup run ended with the pair at its operating point (pair ratio 7.93 to 7.96 against 8). The misses fall in three groups, each listed in signoff/pending.

| group | crossings | figure | block |
|---|---|---|---|
| slow wake | ff with wcs passives at 85 C; ss and fs at 85 C and 1.08 V | 26.3 to 31.6 us against 25 | start-up and OTA, see the hot low-supply note |
| operating point | 14 of 24 crossings | VREF at code 16 from 507 to 779 mV against 558 to 652; trimmed 661.7 mV at ss with bcs and 539.8 mV at ff with wcs | core, trim range |
| rejection | ss at -40 C and 1.08 V, typical and bcs passives; ss, bcs, 85 C, 1.08 V | 3.5, 5.0 and 15.8 dB at 10 kHz against 30 | OTA and core |

The wake_final figure reads thousands of per cent at ss and -40 C with typical or bcs passives although the transient settles: the deck's operating point, from the hints made at ss_m40c_1v08, lands on another state there, so the figure is void at those four crossings. The supply current row holds only at typical and is quoted as signoff printed it.

## 3 Figures by corner

<!-- runs -->

### wake

The figures at each corner are listed below (runs in build/signoff/crossings.sim.wake/spec/wake/CORNER).

| corner | pd_us | ramp_us | inject_fires_pd | inject_fires_ramp | inject_na | release_share | idd_pd_na | final_error_pct |
|---|---|---|---|---|---|---|---|---|
| ss_m40c_1v08_typ | 13.244 | 15.532 | 1 | 1 | 1.2489e-08 | 1.0399 | 0.62562 | 4963.7 |
| ss_m40c_1v32_typ | 11.716 | 12.849 | 1 | 1 | 1.257e-08 | 0.86484 | 1.0723 | 7491 |
| ss_85c_1v08_typ | 23.557 | 27.017 | 1 | 1 | 7.9297e-05 | 0.78999 | 8.0974 | 3.0458e-05 |
| ss_85c_1v32_typ | 18.154 | 20.101 | 1 | 1 | 7.9881e-05 | 0.64846 | 9.6901 | 0.00019357 |
| ff_m40c_1v08_typ | 12.838 | 14.22 | 1 | 1 | 3.8629e-06 | 0.87851 | 3.1998 | 7.7139e-06 |
| ff_m40c_1v32_typ | 11.984 | 12.886 | 1 | 1 | 3.9958e-06 | 0.86958 | 8.2363 | 4.6088e-05 |
| ff_85c_1v08_typ | 22.737 | 24.724 | 1 | 1 | 0.0057317 | 0.42132 | 76.414 | 3.294e-05 |
| ff_85c_1v32_typ | 19.834 | 21.46 | 1 | 1 | 0.0057518 | 0.36421 | 96.461 | 1.9456e-05 |
| sf_m40c_1v08_typ | 12.622 | 14.183 | 1 | 1 | 8.0415e-07 | 1.0333 | 0.91184 | 4.5536e-05 |
| sf_m40c_1v32_typ | 11.593 | 12.539 | 1 | 1 | 8.2467e-07 | 0.78183 | 1.8623 | 7.5423e-05 |
| sf_85c_1v08_typ | 21.329 | 23.446 | 1 | 1 | 0.0012541 | 0.67702 | 23.268 | 1.8119e-05 |
| sf_85c_1v32_typ | 17.354 | 18.801 | 1 | 1 | 0.0013069 | 0.57053 | 28.342 | 8.0248e-05 |
| fs_m40c_1v08_typ | 13.284 | 15.174 | 1 | 1 | 4.5849e-08 | 0.90122 | 1.6831 | 4.4099e-05 |
| fs_m40c_1v32_typ | 12.035 | 13.136 | 1 | 1 | 4.6336e-08 | 0.80954 | 4.2827 | 3.9224e-05 |
| fs_85c_1v08_typ | 23.474 | 26.304 | 1 | 1 | 0.00023924 | 0.51916 | 31.682 | 7.5307e-05 |
| fs_85c_1v32_typ | 19.596 | 21.501 | 1 | 1 | 0.00023274 | 0.41369 | 39.862 | 5.4717e-05 |
| ss_m40c_1v08_bcs | 9.5038 | 12.024 | 1 | 1 | 1.2489e-08 | 1.0456 | 0.62604 | 2401.6 |
| ff_m40c_1v08_wcs | 16.086 | 17.39 | 1 | 1 | 3.863e-06 | 0.67095 | 3.1992 | 5.0038e-05 |
| ss_m40c_1v32_bcs | 8.7892 | 10.143 | 1 | 1 | 1.2561e-08 | 1.1359 | 0.99539 | 5587.6 |
| ff_m40c_1v32_wcs | 15.945 | 16.286 | 1 | 1 | 3.9959e-06 | 0.36309 | 8.2352 | 1.6742e-05 |
| ss_85c_1v08_bcs | 18.901 | 22.526 | 1 | 1 | 7.9351e-05 | 0.93173 | 8.1624 | 0.0003468 |
| ff_85c_1v08_wcs | 29.58 | 31.625 | 1 | 1 | 0.0057318 | 0.29241 | 76.414 | 0.0015032 |
| ss_85c_1v32_bcs | 14.899 | 16.922 | 1 | 1 | 7.9933e-05 | 0.82806 | 9.7692 | 0.0007854 |
| ff_85c_1v32_wcs | 26.703 | 29.146 | 1 | 1 | 0.0057519 | 0.29741 | 96.459 | 0.00057588 |

The verdict of signoff over these corners is quoted below.

```
row wake_pd, missed on the schematic: 29.57965 us (at most 25) at ff_85c_1v08_wcs; 24 values from 8.7892 to 29.58, 2 outside
row wake_ramp, missed on the schematic: 31.62548 us (at most 25) at ff_85c_1v08_wcs; 24 values from 10.143 to 31.625, 4 outside
row startup_release, met on the schematic: 0.005751896 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 1.2489e-08 to 0.0057519
row supply_current, missed on the schematic: 14.6394 uA (at most 12) at ss_85c_1v32_bcs; 24 values from 4.2419 to 14.639, 2 outside
row pd_current, met on the schematic: 96.46135 nA (at most 200) at ff_85c_1v32_typ; 24 values from 0.62562 to 96.461
row wake_pd_margin, missed on the schematic: 29.57965 us (at most 20) at ff_85c_1v08_wcs; 24 values from 8.7892 to 29.58, 6 outside
row wake_ramp_margin, missed on the schematic: 31.62548 us (at most 20) at ff_85c_1v08_wcs; 24 values from 10.143 to 31.625, 10 outside
row inject_once_pd, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row inject_once_ramp, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row wake_pd_crossed, missed on the schematic: 26.70309 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 8.7892 to 26.703, 2 outside
row wake_ramp_crossed, missed on the schematic: 29.14648 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 10.143 to 29.146, 2 outside
row release_crossed, met on the schematic: 0.005751896 nA (at most 1) at ff_85c_1v08_wcs vdd=1.32; 24 values from 1.2561e-08 to 0.0057519
row inject_once_crossed, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.32; 24 values from 1 to 1
row wake_final_crossed, missed on the schematic: 7490.987 % (at most 0.5) at ss_m40c_1v08_typ vdd=1.32; 24 values from 1.6742e-05 to 7491, 4 outside
row wake_pd_crossed_hot, missed on the schematic: 29.57965 us (at most 25) at ff_85c_1v08_wcs vdd=1.08; 24 values from 9.5038 to 29.58, 2 outside
row wake_ramp_crossed_hot, missed on the schematic: 31.62548 us (at most 25) at ff_85c_1v08_wcs vdd=1.08; 24 values from 12.024 to 31.625, 6 outside
row release_crossed_hot, met on the schematic: 0.005731763 nA (at most 1) at ff_85c_1v08_wcs vdd=1.08; 24 values from 1.2489e-08 to 0.0057318
row inject_once_crossed_hot, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.08; 24 values from 1 to 1
row wake_final_crossed_hot, missed on the schematic: 4963.701 % (at most 0.5) at ss_m40c_1v08_typ vdd=1.08; 24 values from 7.7139e-06 to 4963.7, 4 outside
row pd_current_budget, met on the schematic: 96.46135 nA (at most 100) at ff_85c_1v32_typ; 24 values from 0.62562 to 96.461
row leak_vref_switch, met on the schematic: 7.790701e-07 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 3.0035e-19 to 7.7907e-07
row leak_b_switch, met on the schematic: 0.02434343 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 4.8048e-11 to 0.024343
row leak_d1_switch, met on the schematic: 0.5611641 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 1.1914e-09 to 0.56116
row wake_final, missed on the schematic: 7490.987 % (at most 0.5) at ss_m40c_1v32_typ; 24 values from 7.7139e-06 to 7491, 4 outside
```

### loop

The figures at each corner are listed below (runs in build/signoff/crossings.sim.loop/spec/loop/CORNER).

| corner | pm_deg | ugf_khz | vref_op_mv |
|---|---|---|---|
| ss_m40c_1v08_typ | 72.21 | 103.28 | 618.56 |
| ss_m40c_1v32_typ | 73.702 | 125.58 | 640.69 |
| ss_85c_1v08_typ | 71.174 | 63.179 | 696.8 |
| ss_85c_1v32_typ | 71.656 | 65.838 | 696.95 |
| ff_m40c_1v08_typ | 71.757 | 98.3 | 530.84 |
| ff_m40c_1v32_typ | 72.405 | 104.64 | 529.78 |
| ff_85c_1v08_typ | 69.939 | 51.464 | 562.03 |
| ff_85c_1v32_typ | 70.252 | 53.151 | 560.8 |
| sf_m40c_1v08_typ | 72.336 | 117.9 | 621.16 |
| sf_m40c_1v32_typ | 72.896 | 126.75 | 620.61 |
| sf_85c_1v08_typ | 70.759 | 62.654 | 663.77 |
| sf_85c_1v32_typ | 71.153 | 64.884 | 663.32 |
| fs_m40c_1v08_typ | 72.595 | 100.45 | 561.69 |
| fs_m40c_1v32_typ | 73.302 | 107.92 | 560.75 |
| fs_85c_1v08_typ | 70.429 | 53.351 | 597.79 |
| fs_85c_1v32_typ | 70.758 | 55.402 | 596.73 |
| ss_m40c_1v08_bcs | 69.628 | 152.21 | 668 |
| ff_m40c_1v08_wcs | 75.121 | 85.576 | 507.87 |
| ss_m40c_1v32_bcs | 70.371 | 145.31 | 685.59 |
| ff_m40c_1v32_wcs | 75.902 | 92.304 | 506.65 |
| ss_85c_1v08_bcs | 68.468 | 79.59 | 769.63 |
| ff_85c_1v08_wcs | 71.266 | 39.756 | 508.17 |
| ss_85c_1v32_bcs | 69.691 | 83.586 | 778.54 |
| ff_85c_1v32_wcs | 71.662 | 41.223 | 506.57 |

The verdict of signoff over these corners is quoted below.

```
row stability, met on the schematic: 68.4676 deg (at least 50) at ss_85c_1v08_bcs; 24 values from 68.468 to 75.902
row loop_operating_point, missed on the schematic: 778.5397 mV (at least 558, at most 652) at ss_85c_1v32_bcs; 24 values from 506.57 to 778.54, 14 outside
```

### psrr

The figures at each corner are listed below (runs in build/signoff/crossings.sim.psrr/spec/psrr/CORNER).

| corner | db_10k | db_1m | vref_op_mv |
|---|---|---|---|
| ss_m40c_1v08_typ | 4.9798 | 26.876 | 616.25 |
| ss_m40c_1v32_typ | 49.869 | 26.127 | 640.71 |
| ss_85c_1v08_typ | 35.997 | 27.698 | 696.8 |
| ss_85c_1v32_typ | 43.183 | 27.917 | 696.95 |
| ff_m40c_1v08_typ | 45.841 | 27.565 | 530.84 |
| ff_m40c_1v32_typ | 46.332 | 27.209 | 529.78 |
| ff_85c_1v08_typ | 40.316 | 29.212 | 562.03 |
| ff_85c_1v32_typ | 42.12 | 28.984 | 560.8 |
| sf_m40c_1v08_typ | 48.066 | 26.827 | 621.16 |
| sf_m40c_1v32_typ | 48.855 | 26.449 | 620.61 |
| sf_85c_1v08_typ | 40.448 | 28.248 | 663.77 |
| sf_85c_1v32_typ | 43.705 | 28.173 | 663.32 |
| fs_m40c_1v08_typ | 45.44 | 27.238 | 561.69 |
| fs_m40c_1v32_typ | 46.413 | 26.821 | 560.75 |
| fs_85c_1v08_typ | 39.771 | 28.93 | 597.79 |
| fs_85c_1v32_typ | 41.842 | 28.677 | 596.73 |
| ss_m40c_1v08_bcs | 3.5441 | 25.577 | 598.04 |
| ff_m40c_1v08_wcs | 44.598 | 28.307 | 507.87 |
| ss_m40c_1v32_bcs | 51.289 | 25.153 | 685.62 |
| ff_m40c_1v32_wcs | 45.718 | 28.016 | 506.65 |
| ss_85c_1v08_bcs | 15.845 | 19.558 | 769.63 |
| ff_85c_1v08_wcs | 38.018 | 29.993 | 508.17 |
| ss_85c_1v32_bcs | 45.042 | 27.404 | 778.54 |
| ff_85c_1v32_wcs | 40.23 | 29.809 | 506.57 |

The verdict of signoff over these corners is quoted below.

```
row psrr_10k, missed on the schematic: 3.544076 dB (at least 30) at ss_m40c_1v08_bcs; 24 values from 3.5441 to 51.289, 3 outside
row psrr_1m, missed on the schematic: 19.55784 dB (at least 20) at ss_85c_1v08_bcs; 24 values from 19.558 to 29.993, 1 outside
row psrr_operating_point, missed on the schematic: 778.5394 mV (at least 558, at most 652) at ss_85c_1v32_bcs; 24 values from 506.57 to 778.54, 13 outside
```

### startup

The figures at each corner are listed below (runs in build/signoff/crossings.sim.startup/spec/startup/CORNER).

| corner | started | pair_ratio | start_us |
|---|---|---|---|
| ss_m40c_1v08_typ | 1 | 7.9283 | 13.679 |
| ss_m40c_1v32_typ | 1 | 7.9393 | 11.658 |
| ss_85c_1v08_typ | 1 | 7.9535 | 23.712 |
| ss_85c_1v32_typ | 1 | 7.9606 | 18.111 |
| ff_m40c_1v08_typ | 1 | 7.9417 | 12.85 |
| ff_m40c_1v32_typ | 1 | 7.9498 | 11.81 |
| ff_85c_1v08_typ | 1 | 7.9551 | 22.636 |
| ff_85c_1v32_typ | 1 | 7.9591 | 19.726 |
| sf_m40c_1v08_typ | 1 | 7.9327 | 12.834 |
| sf_m40c_1v32_typ | 1 | 7.9422 | 11.471 |
| sf_85c_1v08_typ | 1 | 7.958 | 21.315 |
| sf_85c_1v32_typ | 1 | 7.9642 | 17.265 |
| fs_m40c_1v08_typ | 1 | 7.9379 | 13.424 |
| fs_m40c_1v32_typ | 1 | 7.9473 | 11.886 |
| fs_85c_1v08_typ | 1 | 7.957 | 23.386 |
| fs_85c_1v32_typ | 1 | 7.9627 | 19.49 |
| ss_m40c_1v08_bcs | 1 | 7.9304 | 10.132 |
| ff_m40c_1v08_wcs | 1 | 7.9413 | 15.977 |
| ss_m40c_1v32_bcs | 1 | 7.9409 | 8.9023 |
| ff_m40c_1v32_wcs | 1 | 7.9496 | 15.208 |
| ss_85c_1v08_bcs | 1 | 7.9573 | 19.354 |
| ff_85c_1v08_wcs | 1 | 7.9445 | 29.357 |
| ss_85c_1v32_bcs | 1 | 7.9633 | 14.894 |
| ff_85c_1v32_wcs | 1 | 7.9481 | 26.546 |

No row of startup is judged at these corners without mismatch.

### trim

The figures at each corner are listed below (runs in build/signoff/crossings.sim.trim/spec/trim/CORNER).

| corner | vref_untrimmed_mv | vref_trimmed_mv | code |
|---|---|---|---|
| ss_m40c_1v08_bcs | 718.64 | 661.73 | 0 |
| ff_85c_1v32_wcs | 502.62 | 539.78 | 31 |

The verdict of signoff over these corners is quoted below.

```
row accuracy, missed on the schematic: 661.7305 mV (at least 598, at most 602) at ss_m40c_1v08_bcs; 2 values from 539.78 to 661.73, 2 outside
row vref_typical, missed on the schematic: 718.6377 mV (at least 594, at most 606) at ss_m40c_1v08_bcs; 2 values from 502.62 to 718.64, 2 outside
row trim_centre, missed on the schematic: 718.6377 mV (at least 575, at most 635) at ss_m40c_1v08_bcs; 2 values from 502.62 to 718.64, 2 outside
```
