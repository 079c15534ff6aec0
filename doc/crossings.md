# Semper-bias crossings

## 1 Runs

The wake, loop, psrr and startup benches run outside CI at every process corner (ss, ff, sf, fs) crossed with -40 and 85 C and 1.08 and 1.32 V, with the passives typical, and again with the passives crossed against the transistors (ss with bcs, ff with wcs). The trim bench runs at 27 C and 1.2 V whatever the corner's temperature and supply, so only the process and passives of its corners act. It runs at tt, at ss, sf, fs and ff with typical passives, and at ss and ff with both passive corners (the locked ss_m40c_1v08 and ff_85c_1v32 carry the wcs and bcs passives). The configuration is crossings/crossings.toml, which includes signoff/semper_bias.toml and its locked limits and adds the crossing corners; it stays out of signoff/ because CI runs every configuration there. All figures are from the drawn core's extracted netlist with the other blocks' schematics, without mismatch, and are regenerated with:

    make crossings

The trim table alone is regenerated, with the other tables kept, by:

    make crossings-trim

## 2 Results

The figures below are from `make crossings JOBS=6` on the circuit of commit 61bf41b (the level-shift core with the PTAT share of its shift, drawn and extracted in place of its schematic, the output leg of narrow stacked units and the OTA pair of 16u/5u). The run took 4 minutes 52 seconds on 8 cores. signoff labels every row "on the schematic" because the other blocks are schematics, and it prints every row at every corner of the run, so the rows that signoff/semper_bias.toml judges only at typical or at the locked corners (supply_current, vref_typical, trim_centre, loop_operating_point and psrr_operating_point) are printed against corners where they do not apply. The injector fired once in every wake, every wake ended within 25 us (at most 21.9 us after PD and 23.0 us after the ramp), every startup run ended with the pair at its operating point (gate_ratio 11.7 to 12.8), and the power-down current stayed at or under 89.6 nA, within the budget of 100 nA at every crossing. The loop and psrr decks settled by a wake of their own at every crossing and solved their operating point within 0.0002 % of it, and the rejection at 10 kHz is at least 30.8 dB at every crossing. The misses fall in three groups, each listed in signoff/pending.

| group | crossings | figure | block |
|---|---|---|---|
| phase margin | ss with bcs passives at -40 C and at 85 C, both at 1.08 V | 39.3 and 49.3 degrees against 50 | OTA loop, whose gain rose with the lower offset gain of the level-shift core (offset gain note, section 5) |
| crossed passives outside the trim range | ss with bcs and ff with wcs passives | VREF at code 16 667.0 and 552.7 mV, trimmed 609.0 mV at code 0 and 597.8 mV at code 31, outside 598 to 602 | core, the resistor term on top of the threshold term (untrimmed process spread note) |
| DC reference of the wake deck | ss at -40 C with typical and bcs passives, both supplies | wake_final reads 1.1e5 to 2.4e5 %, because the wake deck's DC solution, the value that the final VREF is compared with, lands in the zero-current state (VREF 0.3 to 0.7 mV) while the transient settles on the operating point | operating-point hints of the wake deck (operating-point hints notes) |

VREF at code 16 moves from 551.0 to 676.7 mV over the crossings at their settled operating points, which the loop_operating_point window of 558 to 652 mV reports among its misses; that is the process spread of the untrimmed reference, not a wrong state.

## 3 Figures by corner

<!-- runs -->

### wake

The figures at each corner are listed below (runs in build/signoff/crossings.sim.wake/spec/wake/CORNER).

| corner | pd_us | ramp_us | inject_fires_pd | inject_fires_ramp | inject_na | release_share | idd_pd_na | final_error_pct |
|---|---|---|---|---|---|---|---|---|
| ss_m40c_1v08_typ | 16.335 | 17.627 | 1 | 1 | 1.2479e-08 | 1.0893 | 0.33211 | 2.3803e+05 |
| ss_m40c_1v32_typ | 13.118 | 12.53 | 1 | 1 | 1.256e-08 | 1.0078 | 0.7924 | 1.5256e+05 |
| ss_85c_1v08_typ | 20.344 | 20.744 | 1 | 1 | 7.9252e-05 | 1.0663 | 6.8076 | 9.9957e-06 |
| ss_85c_1v32_typ | 16.657 | 16.771 | 1 | 1 | 7.9845e-05 | 1.063 | 8.2895 | 7.9162e-06 |
| ff_m40c_1v08_typ | 13.169 | 13.033 | 1 | 1 | 3.8619e-06 | 1.144 | 3.248 | 5.2497e-05 |
| ff_m40c_1v32_typ | 11.434 | 10.869 | 1 | 1 | 3.9945e-06 | 1.1155 | 8.8107 | 5.6537e-06 |
| ff_85c_1v08_typ | 19.362 | 16.317 | 1 | 1 | 0.0056945 | 0.89567 | 69.469 | 2.2469e-05 |
| ff_85c_1v32_typ | 16.475 | 14.081 | 1 | 1 | 0.0057206 | 0.88974 | 89.646 | 2.1175e-05 |
| sf_m40c_1v08_typ | 14.083 | 13.499 | 1 | 1 | 8.0393e-07 | 1.1122 | 0.76244 | 3.7158e-05 |
| sf_m40c_1v32_typ | 11.951 | 11.375 | 1 | 1 | 8.2445e-07 | 1.0731 | 1.8484 | 6.7718e-05 |
| sf_85c_1v08_typ | 19.238 | 19.518 | 1 | 1 | 0.0012524 | 1.0534 | 22.429 | 1.6791e-05 |
| sf_85c_1v32_typ | 16.178 | 16.364 | 1 | 1 | 0.0013052 | 1.0348 | 27.483 | 2.9718e-05 |
| fs_m40c_1v08_typ | 14.926 | 14.647 | 1 | 1 | 4.5843e-08 | 1.0924 | 1.5278 | 8.5035e-05 |
| fs_m40c_1v32_typ | 12.499 | 12.004 | 1 | 1 | 4.6331e-08 | 1.0667 | 4.3429 | 0.00010054 |
| fs_85c_1v08_typ | 20.575 | 20.107 | 1 | 1 | 0.00023847 | 0.99287 | 24.973 | 3.3655e-05 |
| fs_85c_1v32_typ | 16.683 | 15.872 | 1 | 1 | 0.00023217 | 0.95528 | 32.987 | 0.00011544 |
| ss_m40c_1v08_bcs | 18.264 | 19.737 | 1 | 1 | 1.2478e-08 | 1.1476 | 0.33225 | 1.8862e+05 |
| ff_m40c_1v08_wcs | 14.971 | 13.431 | 1 | 1 | 3.8621e-06 | 1.1047 | 3.2481 | 2.6187e-06 |
| ss_m40c_1v32_bcs | 11.124 | 10.875 | 1 | 1 | 1.256e-08 | 1.069 | 0.79249 | 1.0943e+05 |
| ff_m40c_1v32_wcs | 12.115 | 12.947 | 1 | 1 | 3.9948e-06 | 1.053 | 8.8101 | 4.8621e-05 |
| ss_85c_1v08_bcs | 21.929 | 22.294 | 1 | 1 | 7.9235e-05 | 1.1144 | 6.8088 | 1.0558e-05 |
| ff_85c_1v08_wcs | 20.279 | 22.991 | 1 | 1 | 0.0057031 | 0.7794 | 69.453 | 2.8933e-05 |
| ss_85c_1v32_bcs | 14.777 | 15.128 | 1 | 1 | 7.983e-05 | 1.1066 | 8.2907 | 3.4595e-05 |
| ff_85c_1v32_wcs | 18.089 | 20.45 | 1 | 1 | 0.0057278 | 0.76504 | 89.629 | 0.00012485 |

The verdict of signoff over these corners is quoted below.

```
row wake_pd, met on the schematic: 21.92858 us (at most 25) at ss_85c_1v08_bcs; 24 values from 11.124 to 21.929
row wake_ramp, met on the schematic: 22.99127 us (at most 25) at ff_85c_1v08_wcs; 24 values from 10.869 to 22.991
row startup_release, met on the schematic: 0.005727818 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 1.2478e-08 to 0.0057278
row supply_current, missed on the schematic: 19.7622 uA (at most 12) at ss_85c_1v32_bcs; 24 values from 6.8406 to 19.762, 12 outside
row pd_current, met on the schematic: 89.64606 nA (at most 200) at ff_85c_1v32_typ; 24 values from 0.33211 to 89.646
row wake_pd_margin, missed on the schematic: 21.92858 us (at most 20) at ss_85c_1v08_bcs; 24 values from 11.124 to 21.929, 4 outside
row wake_ramp_margin, missed on the schematic: 22.99127 us (at most 20) at ff_85c_1v08_wcs; 24 values from 10.869 to 22.991, 5 outside
row inject_once_pd, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row inject_once_ramp, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row wake_pd_crossed, met on the schematic: 18.08948 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 11.124 to 18.089
row wake_ramp_crossed, met on the schematic: 20.44951 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 10.869 to 20.45
row release_crossed, met on the schematic: 0.005727818 nA (at most 1) at ff_85c_1v08_wcs vdd=1.32; 24 values from 1.256e-08 to 0.0057278
row inject_once_crossed, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.32; 24 values from 1 to 1
row wake_final_crossed, missed on the schematic: 152561.3 % (at most 0.5) at ss_m40c_1v08_typ vdd=1.32; 24 values from 5.6537e-06 to 1.5256e+05, 4 outside
row wake_pd_crossed_hot, met on the schematic: 21.92858 us (at most 25) at ss_85c_1v08_bcs vdd=1.08; 24 values from 13.169 to 21.929
row wake_ramp_crossed_hot, met on the schematic: 22.99127 us (at most 25) at ff_85c_1v08_wcs vdd=1.08; 24 values from 13.033 to 22.991
row release_crossed_hot, met on the schematic: 0.005703086 nA (at most 1) at ff_85c_1v08_wcs vdd=1.08; 24 values from 1.2478e-08 to 0.0057031
row inject_once_crossed_hot, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.08; 24 values from 1 to 1
row wake_final_crossed_hot, missed on the schematic: 238034.6 % (at most 0.5) at ss_m40c_1v08_typ vdd=1.08; 24 values from 2.6187e-06 to 2.3803e+05, 4 outside
row pd_current_budget, met on the schematic: 89.64606 nA (at most 100) at ff_85c_1v32_typ; 24 values from 0.33211 to 89.646
row leak_vref_switch, met on the schematic: 1.709747e-07 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 1.0146e-18 to 1.7097e-07
row leak_b_switch, met on the schematic: 0.0001596741 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 1.4704e-14 to 0.00015967
row leak_d1_switch, met on the schematic: 0.001896939 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 1.7457e-13 to 0.0018969
row wake_final, missed on the schematic: 238034.6 % (at most 0.5) at ss_m40c_1v08_typ; 24 values from 2.6187e-06 to 2.3803e+05, 4 outside
```

### loop

The figures at each corner are listed below (runs in build/signoff/crossings.sim.loop/spec/loop/CORNER).

| corner | pm_deg | ugf_khz | vref_op_mv |
|---|---|---|---|
| ss_m40c_1v08_typ | 50.618 | 85.698 | 643.98 |
| ss_m40c_1v32_typ | 56.194 | 90.697 | 644.87 |
| ss_85c_1v08_typ | 58.86 | 48.888 | 647.03 |
| ss_85c_1v32_typ | 62.423 | 50.841 | 647.66 |
| ff_m40c_1v08_typ | 57.909 | 70.502 | 572.8 |
| ff_m40c_1v32_typ | 58.603 | 71.782 | 573.49 |
| ff_85c_1v08_typ | 61.882 | 42.727 | 568.25 |
| ff_85c_1v32_typ | 62.243 | 43.244 | 568.15 |
| sf_m40c_1v08_typ | 55.182 | 85.001 | 649.41 |
| sf_m40c_1v32_typ | 56.262 | 87.148 | 650.46 |
| sf_85c_1v08_typ | 61.92 | 48.369 | 643.02 |
| sf_85c_1v32_typ | 62.603 | 49.436 | 643.7 |
| fs_m40c_1v08_typ | 57.538 | 73.132 | 563.51 |
| fs_m40c_1v32_typ | 58.452 | 74.811 | 564.08 |
| fs_85c_1v08_typ | 62.552 | 42.226 | 566 |
| fs_85c_1v32_typ | 63.109 | 43.042 | 566.1 |
| ss_m40c_1v08_bcs | 39.335 | 101.71 | 661.49 |
| ff_m40c_1v08_wcs | 61.434 | 58.02 | 563.73 |
| ss_m40c_1v32_bcs | 52.148 | 111.57 | 662.41 |
| ff_m40c_1v32_wcs | 62.212 | 59.103 | 564.36 |
| ss_85c_1v08_bcs | 49.269 | 60.432 | 675.81 |
| ff_85c_1v08_wcs | 63.608 | 34.24 | 551.28 |
| ss_85c_1v32_bcs | 59.631 | 64.851 | 676.65 |
| ff_85c_1v32_wcs | 63.994 | 34.631 | 551.03 |

The verdict of signoff over these corners is quoted below.

```
row stability, missed on the schematic: 39.3349 deg (at least 50) at ss_m40c_1v08_bcs; 24 values from 39.335 to 63.994, 2 outside
row loop_operating_point, missed on the schematic: 676.6541 mV (at least 558, at most 652) at ss_85c_1v32_bcs; 24 values from 551.03 to 676.65, 6 outside
```

### psrr

The figures at each corner are listed below (runs in build/signoff/crossings.sim.psrr/spec/psrr/CORNER).

| corner | db_10k | db_1m | db_min | f_min_khz | vref_op_mv |
|---|---|---|---|---|---|
| ss_m40c_1v08_typ | 38.786 | 33.355 | 17.782 | 141.25 | 643.98 |
| ss_m40c_1v32_typ | 50.092 | 33.863 | 29.325 | 354.81 | 644.87 |
| ss_85c_1v08_typ | 49.675 | 34.608 | 26.19 | 141.25 | 647.03 |
| ss_85c_1v32_typ | 43.171 | 35.407 | 28.466 | 89.125 | 647.66 |
| ff_m40c_1v08_typ | 45.58 | 34.537 | 31.587 | 446.68 | 572.8 |
| ff_m40c_1v32_typ | 51.408 | 34.344 | 29.572 | 354.81 | 573.49 |
| ff_85c_1v08_typ | 40.49 | 36.006 | 25.827 | 89.125 | 568.25 |
| ff_85c_1v32_typ | 44.7 | 35.982 | 30.395 | 89.125 | 568.15 |
| sf_m40c_1v08_typ | 43.587 | 33.969 | 30.982 | 446.68 | 649.41 |
| sf_m40c_1v32_typ | 49.705 | 33.875 | 28.964 | 354.81 | 650.46 |
| sf_85c_1v08_typ | 40.151 | 35.163 | 26.055 | 100 | 643.02 |
| sf_85c_1v32_typ | 44.027 | 35.427 | 29.809 | 89.125 | 643.7 |
| fs_m40c_1v08_typ | 46.161 | 34.616 | 32.02 | 501.19 | 563.51 |
| fs_m40c_1v32_typ | 51.733 | 34.371 | 30.049 | 354.81 | 564.08 |
| fs_85c_1v08_typ | 39.664 | 36.029 | 25.219 | 89.125 | 566 |
| fs_85c_1v32_typ | 42.753 | 35.991 | 28.801 | 89.125 | 566.1 |
| ss_m40c_1v08_bcs | 30.796 | 31.234 | 5.9971 | 158.49 | 661.49 |
| ff_m40c_1v08_wcs | 44.862 | 34.996 | 30.291 | 354.81 | 563.73 |
| ss_m40c_1v32_bcs | 49.529 | 33.392 | 31.365 | 562.34 | 662.41 |
| ff_m40c_1v32_wcs | 50.841 | 34.823 | 27.516 | 251.19 | 564.36 |
| ss_85c_1v08_bcs | 32.142 | 31.398 | 11.861 | 125.89 | 675.81 |
| ff_85c_1v08_wcs | 38.38 | 36.599 | 25.917 | 70.795 | 551.28 |
| ss_85c_1v32_bcs | 45.68 | 35.015 | 28.552 | 125.89 | 676.65 |
| ff_85c_1v32_wcs | 42.535 | 36.553 | 30.172 | 70.795 | 551.03 |

The verdict of signoff over these corners is quoted below.

```
row psrr_10k, met on the schematic: 30.79585 dB (at least 30) at ss_m40c_1v08_bcs; 24 values from 30.796 to 51.733
row psrr_1m, met on the schematic: 31.23366 dB (at least 20) at ss_m40c_1v08_bcs; 24 values from 31.234 to 36.599
row psrr_operating_point, missed on the schematic: 676.6541 mV (at least 558, at most 652) at ss_85c_1v32_bcs; 24 values from 551.03 to 676.65, 6 outside
```

### startup

The figures at each corner are listed below (runs in build/signoff/crossings.sim.startup/spec/startup/CORNER).

| corner | started | gate_ratio | start_us |
|---|---|---|---|
| ss_m40c_1v08_typ | 1 | 11.955 | 16.521 |
| ss_m40c_1v32_typ | 1 | 11.961 | 13.316 |
| ss_85c_1v08_typ | 1 | 12.187 | 20.229 |
| ss_85c_1v32_typ | 1 | 12.19 | 16.519 |
| ff_m40c_1v08_typ | 1 | 12.085 | 13.153 |
| ff_m40c_1v32_typ | 1 | 12.092 | 11.438 |
| ff_85c_1v08_typ | 1 | 12.111 | 19.351 |
| ff_85c_1v32_typ | 1 | 12.123 | 16.413 |
| sf_m40c_1v08_typ | 1 | 12.008 | 14.085 |
| sf_m40c_1v32_typ | 1 | 12.015 | 11.929 |
| sf_85c_1v08_typ | 1 | 12.206 | 19.121 |
| sf_85c_1v32_typ | 1 | 12.212 | 16.046 |
| fs_m40c_1v08_typ | 1 | 12.083 | 14.985 |
| fs_m40c_1v32_typ | 1 | 12.089 | 12.539 |
| fs_85c_1v08_typ | 1 | 12.203 | 20.482 |
| fs_85c_1v32_typ | 1 | 12.209 | 16.618 |
| ss_m40c_1v08_bcs | 1 | 12.246 | 16.621 |
| ff_m40c_1v08_wcs | 1 | 11.926 | 14.874 |
| ss_m40c_1v32_bcs | 1 | 12.251 | 11.154 |
| ff_m40c_1v32_wcs | 1 | 11.933 | 11.892 |
| ss_85c_1v08_bcs | 1 | 12.755 | 21.789 |
| ff_85c_1v08_wcs | 1 | 11.726 | 19.666 |
| ss_85c_1v32_bcs | 1 | 12.756 | 14.663 |
| ff_85c_1v32_wcs | 1 | 11.741 | 17.585 |

No row of startup is judged at these corners without mismatch.

### trim

The figures at each corner are listed below (runs in build/signoff/crossings.sim.trim/spec/trim/CORNER).

| corner | vref_untrimmed_mv | vref_trimmed_mv | code |
|---|---|---|---|
| tt_27c_1v20 | 600.38 | 600.38 | 16 |
| ss_m40c_1v08_typ | 644.85 | 599.44 | 3 |
| sf_m40c_1v08_typ | 644.67 | 599.24 | 3 |
| fs_m40c_1v08_typ | 562.63 | 599.32 | 28 |
| ff_m40c_1v08_typ | 565.99 | 599.9 | 27 |
| ss_m40c_1v08 | 628.61 | 601.41 | 8 |
| ss_m40c_1v08_bcs | 667.02 | 608.99 | 0 |
| ff_85c_1v32 | 584.59 | 600.58 | 21 |
| ff_85c_1v32_wcs | 552.7 | 597.78 | 31 |

The verdict of signoff over these corners is quoted below.

```
row accuracy, missed on the schematic: 608.9928 mV (at least 598, at most 602) at ss_m40c_1v08_bcs; 9 values from 597.78 to 608.99, 2 outside
row vref_typical, missed on the schematic: 667.023 mV (at least 594, at most 606) at ss_m40c_1v08_bcs; 9 values from 552.7 to 667.02, 8 outside
row trim_centre, missed on the schematic: 667.023 mV (at least 575, at most 635) at ss_m40c_1v08_bcs; 9 values from 552.7 to 667.02, 6 outside
```
