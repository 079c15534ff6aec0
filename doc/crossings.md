# Semper-bias crossings

## 1 Runs

The wake, loop, psrr and startup benches run outside CI at every process corner (ss, ff, sf, fs) crossed with -40 and 85 C and 1.08 and 1.32 V, with the passives typical, and again with the passives crossed against the transistors (ss with bcs, ff with wcs). The trim bench runs at 27 C and 1.2 V whatever the corner's temperature and supply, so only the process and passives of its corners act. It runs at tt, at ss, sf, fs and ff with typical passives, and at ss and ff with both passive corners (the locked ss_m40c_1v08 and ff_85c_1v32 carry the wcs and bcs passives). The configuration is crossings/crossings.toml, which includes signoff/semper_bias.toml and its locked limits and adds the crossing corners; it stays out of signoff/ because CI runs every configuration there. All figures are from the drawn core's extracted netlist with the other blocks' schematics, without mismatch, and are regenerated with:

    make crossings

The trim table alone is regenerated, with the other tables kept, by:

    make crossings-trim

## 2 Results

The figures below are from `make crossings JOBS=7` on the circuit of commit 299679b (the level-shift core drawn and extracted in place of its schematic, the output leg of narrow stacked units, the Miller capacitor at 65 um and the nulling resistor at 90 um). The run took 3 minutes 53 seconds on 8 cores. signoff labels every row "on the schematic" because the other blocks are schematics, and it prints every row at every corner of the run, so the rows that signoff/semper_bias.toml judges only at typical or at the locked corners (supply_current, vref_typical, trim_centre, loop_operating_point and psrr_operating_point) are printed against corners where they do not apply. The injector fired once in every wake, every startup run ended with the pair at its operating point (gate_ratio 11.2 to 13.2), and the power-down current stayed at or under 88.3 nA, within the budget of 100 nA at every crossing. The loop and psrr decks settled by a wake of their own at every crossing and solved their operating point within 0.001 % of it, and the rejection at 10 kHz is at least 30.5 dB at every crossing. The misses fall in four groups, each listed in signoff/pending.

| group | crossings | figure | block |
|---|---|---|---|
| slow wake | ff with wcs passives at 85 C, both supplies | after the ramp 29.0 us and after PD 27.2 us at 1.08 V, after the ramp 26.5 us at 1.32 V, against 25 | start-up and OTA loop speed with the weakest core current (hot low-supply wake note) |
| phase margin | ss with bcs passives at -40 C (1.08 and 1.32 V) and at 85 C (1.08 V); ss with typical passives at -40 C, 1.08 V | 39.0, 49.7, 48.6 and 49.0 degrees against 50 | OTA loop, whose gain rose with the lower offset gain of the level-shift core (offset gain note, section 5) |
| crossed passives outside the trim range | ss with bcs and ff with wcs passives | VREF at code 16 665.8 and 550.9 mV, trimmed 609.5 mV at code 0 and 594.4 mV at code 31, outside 598 to 602 | core, the resistor term on top of the threshold term (untrimmed process spread note) |
| DC reference of the wake deck | ss at -40 C with typical and bcs passives, both supplies; ff at 85 C, 1.32 V with typical passives; ff at 85 C, 1.08 V with wcs passives | wake_final reads 1.4e4 to 2.6e5 %, because the wake deck's DC solution, the value that the final VREF is compared with, lands in the zero-current state (VREF 0.4 to 3.1 mV) while the transient settles on the operating point | operating-point hints of the wake deck, which come from ss_m40c_1v08 |

VREF at code 16 moves from 530.1 to 678.5 mV over the crossings at their settled operating points, which the loop_operating_point window of 558 to 652 mV reports among its misses; that is the process spread of the untrimmed reference, not a wrong state.

## 3 Figures by corner

<!-- runs -->

### wake

The figures at each corner are listed below (runs in build/signoff/crossings.sim.wake/spec/wake/CORNER).

| corner | pd_us | ramp_us | inject_fires_pd | inject_fires_ramp | inject_na | release_share | idd_pd_na | final_error_pct |
|---|---|---|---|---|---|---|---|---|
| ss_m40c_1v08_typ | 13.407 | 16.797 | 1 | 1 | 1.2479e-08 | 1.1518 | 0.32663 | 1.6683e+05 |
| ss_m40c_1v32_typ | 12.09 | 11.554 | 1 | 1 | 1.256e-08 | 1.0792 | 0.78642 | 2.5764e+05 |
| ss_85c_1v08_typ | 20.068 | 20.461 | 1 | 1 | 7.9253e-05 | 1.0715 | 6.5678 | 3.5475e-05 |
| ss_85c_1v32_typ | 16.128 | 16.451 | 1 | 1 | 7.9845e-05 | 1.0687 | 8.0342 | 1.4522e-07 |
| ff_m40c_1v08_typ | 11.493 | 11.995 | 1 | 1 | 3.8619e-06 | 1.1932 | 3.2303 | 9.686e-06 |
| ff_m40c_1v32_typ | 8.738 | 7.9781 | 1 | 1 | 3.9946e-06 | 1.1789 | 8.7856 | 3.696e-05 |
| ff_85c_1v08_typ | 17.117 | 19.18 | 1 | 1 | 0.0056954 | 0.87013 | 68.134 | 2.37e-05 |
| ff_85c_1v32_typ | 13.001 | 17.765 | 1 | 1 | 0.0057213 | 0.89336 | 88.301 | 19179 |
| sf_m40c_1v08_typ | 11.768 | 12.406 | 1 | 1 | 8.0394e-07 | 1.1681 | 0.75389 | 5.1931e-05 |
| sf_m40c_1v32_typ | 9.5698 | 8.8234 | 1 | 1 | 8.2445e-07 | 1.1468 | 1.8369 | 7.4781e-06 |
| sf_85c_1v08_typ | 18.923 | 19.138 | 1 | 1 | 0.0012525 | 1.0706 | 21.844 | 1.9441e-06 |
| sf_85c_1v32_typ | 15.759 | 16.053 | 1 | 1 | 0.0013052 | 1.0555 | 26.872 | 6.4171e-07 |
| fs_m40c_1v08_typ | 13.166 | 13.618 | 1 | 1 | 4.5843e-08 | 1.1467 | 1.5228 | 1.4503e-05 |
| fs_m40c_1v32_typ | 9.2853 | 9.2281 | 1 | 1 | 4.6331e-08 | 1.1396 | 4.3356 | 1.5692e-05 |
| fs_85c_1v08_typ | 19.957 | 16.786 | 1 | 1 | 0.00023848 | 0.97665 | 24.424 | 3.128e-05 |
| fs_85c_1v32_typ | 16.648 | 13.576 | 1 | 1 | 0.00023217 | 0.98871 | 32.433 | 7.1561e-05 |
| ss_m40c_1v08_bcs | 18.442 | 19.251 | 1 | 1 | 1.2478e-08 | 1.1938 | 0.32653 | 2.4153e+05 |
| ff_m40c_1v08_wcs | 11.794 | 10.612 | 1 | 1 | 3.8621e-06 | 1.1699 | 3.2303 | 4.5825e-05 |
| ss_m40c_1v32_bcs | 9.227 | 10.141 | 1 | 1 | 1.256e-08 | 1.1285 | 0.786 | 1.9097e+05 |
| ff_m40c_1v32_wcs | 12.005 | 13.077 | 1 | 1 | 3.9949e-06 | 1.1373 | 8.7848 | 2.2521e-05 |
| ss_85c_1v08_bcs | 21.765 | 22.103 | 1 | 1 | 7.9236e-05 | 1.1091 | 6.5687 | 1.9656e-05 |
| ff_85c_1v08_wcs | 27.223 | 29.033 | 1 | 1 | 0.0057041 | 0.76095 | 68.122 | 13522 |
| ss_85c_1v32_bcs | 14.526 | 14.927 | 1 | 1 | 7.9831e-05 | 1.1049 | 8.035 | 1.9066e-05 |
| ff_85c_1v32_wcs | 23.02 | 26.534 | 1 | 1 | 0.0057286 | 0.81003 | 88.288 | 0.00091228 |

The verdict of signoff over these corners is quoted below.

```
row wake_pd, missed on the schematic: 27.22342 us (at most 25) at ff_85c_1v08_wcs; 24 values from 8.738 to 27.223, 1 outside
row wake_ramp, missed on the schematic: 29.03295 us (at most 25) at ff_85c_1v08_wcs; 24 values from 7.9781 to 29.033, 2 outside
row startup_release, met on the schematic: 0.005728622 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 1.2478e-08 to 0.0057286
row supply_current, missed on the schematic: 19.57017 uA (at most 12) at ss_85c_1v32_bcs; 24 values from 6.5731 to 19.57, 12 outside
row pd_current, met on the schematic: 88.30078 nA (at most 200) at ff_85c_1v32_typ; 24 values from 0.32653 to 88.301
row wake_pd_margin, missed on the schematic: 27.22342 us (at most 20) at ff_85c_1v08_wcs; 24 values from 8.738 to 27.223, 4 outside
row wake_ramp_margin, missed on the schematic: 29.03295 us (at most 20) at ff_85c_1v08_wcs; 24 values from 7.9781 to 29.033, 4 outside
row inject_once_pd, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row inject_once_ramp, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row wake_pd_crossed, met on the schematic: 23.02047 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 8.738 to 23.02
row wake_ramp_crossed, missed on the schematic: 26.53441 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 7.9781 to 26.534, 2 outside
row release_crossed, met on the schematic: 0.005728622 nA (at most 1) at ff_85c_1v08_wcs vdd=1.32; 24 values from 1.256e-08 to 0.0057286
row inject_once_crossed, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.32; 24 values from 1 to 1
row wake_final_crossed, missed on the schematic: 257637.8 % (at most 0.5) at ss_m40c_1v08_typ vdd=1.32; 24 values from 1.4522e-07 to 2.5764e+05, 6 outside
row wake_pd_crossed_hot, missed on the schematic: 27.22342 us (at most 25) at ff_85c_1v08_wcs vdd=1.08; 24 values from 11.493 to 27.223, 2 outside
row wake_ramp_crossed_hot, missed on the schematic: 29.03295 us (at most 25) at ff_85c_1v08_wcs vdd=1.08; 24 values from 10.612 to 29.033, 2 outside
row release_crossed_hot, met on the schematic: 0.005704083 nA (at most 1) at ff_85c_1v08_wcs vdd=1.08; 24 values from 1.2478e-08 to 0.0057041
row inject_once_crossed_hot, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.08; 24 values from 1 to 1
row wake_final_crossed_hot, missed on the schematic: 241532.2 % (at most 0.5) at ss_m40c_1v08_bcs vdd=1.08; 24 values from 1.9441e-06 to 2.4153e+05, 6 outside
row pd_current_budget, met on the schematic: 88.30078 nA (at most 100) at ff_85c_1v32_typ; 24 values from 0.32653 to 88.301
row leak_vref_switch, met on the schematic: 3.457719e-07 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 1.2664e-18 to 3.4577e-07
row leak_b_switch, met on the schematic: 0.0004449448 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 4.5337e-14 to 0.00044494
row leak_d1_switch, met on the schematic: 0.00470424 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 5.3409e-13 to 0.0047042
row wake_final, missed on the schematic: 257637.8 % (at most 0.5) at ss_m40c_1v32_typ; 24 values from 1.4522e-07 to 2.5764e+05, 6 outside
```

### loop

The figures at each corner are listed below (runs in build/signoff/crossings.sim.loop/spec/loop/CORNER).

| corner | pm_deg | ugf_khz | vref_op_mv |
|---|---|---|---|
| ss_m40c_1v08_typ | 49.026 | 86.216 | 640.66 |
| ss_m40c_1v32_typ | 53.301 | 90.266 | 641.38 |
| ss_85c_1v08_typ | 57.631 | 50.273 | 648 |
| ss_85c_1v32_typ | 60.925 | 52.231 | 648.42 |
| ff_m40c_1v08_typ | 55.376 | 71.479 | 569.3 |
| ff_m40c_1v32_typ | 56.11 | 72.612 | 569.83 |
| ff_85c_1v08_typ | 63.871 | 36.773 | 555.26 |
| ff_85c_1v32_typ | 64.187 | 37.301 | 555.45 |
| sf_m40c_1v08_typ | 52.321 | 85.237 | 645.38 |
| sf_m40c_1v32_typ | 53.36 | 87.1 | 646.23 |
| sf_85c_1v08_typ | 60.426 | 49.875 | 643.23 |
| sf_85c_1v32_typ | 61.087 | 50.92 | 643.71 |
| fs_m40c_1v08_typ | 55.118 | 73.765 | 560.7 |
| fs_m40c_1v32_typ | 56.019 | 75.292 | 561.13 |
| fs_85c_1v08_typ | 62.693 | 40.616 | 563.45 |
| fs_85c_1v32_typ | 63.2 | 41.434 | 563.56 |
| ss_m40c_1v08_bcs | 39.012 | 101.54 | 658.61 |
| ff_m40c_1v08_wcs | 58.777 | 59.44 | 559.98 |
| ss_m40c_1v32_bcs | 49.701 | 109.75 | 659.35 |
| ff_m40c_1v32_wcs | 59.579 | 60.453 | 560.46 |
| ss_85c_1v08_bcs | 48.604 | 61.205 | 677.85 |
| ff_85c_1v08_wcs | 66.272 | 27.534 | 530.12 |
| ss_85c_1v32_bcs | 58.307 | 65.697 | 678.47 |
| ff_85c_1v32_wcs | 66.617 | 27.909 | 530.3 |

The verdict of signoff over these corners is quoted below.

```
row stability, missed on the schematic: 39.0116 deg (at least 50) at ss_m40c_1v08_bcs; 24 values from 39.012 to 66.617, 4 outside
row loop_operating_point, missed on the schematic: 530.1187 mV (at least 558, at most 652) at ff_85c_1v08_wcs; 24 values from 530.12 to 678.47, 8 outside
```

### psrr

The figures at each corner are listed below (runs in build/signoff/crossings.sim.psrr/spec/psrr/CORNER).

| corner | db_10k | db_1m | db_min | f_min_khz | vref_op_mv |
|---|---|---|---|---|---|
| ss_m40c_1v08_typ | 37.005 | 33.968 | 15.224 | 158.49 | 640.66 |
| ss_m40c_1v32_typ | 45.884 | 34.117 | 23.43 | 177.83 | 641.38 |
| ss_85c_1v08_typ | 44.484 | 34.834 | 22.954 | 141.25 | 648 |
| ss_85c_1v32_typ | 51.857 | 35.514 | 33.827 | 562.34 | 648.42 |
| ff_m40c_1v08_typ | 48.06 | 34.74 | 27.476 | 177.83 | 569.3 |
| ff_m40c_1v32_typ | 45.851 | 34.532 | 24.828 | 158.49 | 569.83 |
| ff_85c_1v08_typ | 42.572 | 36.206 | 29.548 | 79.433 | 555.26 |
| ff_85c_1v32_typ | 48.869 | 36.15 | 34.262 | 562.34 | 555.45 |
| sf_m40c_1v08_typ | 43.889 | 34.256 | 23.869 | 177.83 | 645.38 |
| sf_m40c_1v32_typ | 44.645 | 34.122 | 22.771 | 177.83 | 646.23 |
| sf_85c_1v08_typ | 45.645 | 35.29 | 30.256 | 125.89 | 643.23 |
| sf_85c_1v32_typ | 54.869 | 35.545 | 33.588 | 501.19 | 643.71 |
| fs_m40c_1v08_typ | 50.336 | 34.83 | 28.04 | 177.83 | 560.7 |
| fs_m40c_1v32_typ | 47.534 | 34.562 | 25.731 | 177.83 | 561.13 |
| fs_85c_1v08_typ | 43.079 | 36.132 | 28.761 | 89.125 | 563.45 |
| fs_85c_1v32_typ | 48.256 | 36.083 | 34.35 | 562.34 | 563.56 |
| ss_m40c_1v08_bcs | 30.471 | 32.166 | 5.4623 | 158.49 | 658.61 |
| ff_m40c_1v08_wcs | 46.746 | 35.07 | 26.008 | 158.49 | 559.98 |
| ss_m40c_1v32_bcs | 48.057 | 33.768 | 24.597 | 199.53 | 659.35 |
| ff_m40c_1v32_wcs | 43.71 | 34.882 | 23.329 | 158.49 | 560.46 |
| ss_85c_1v08_bcs | 31.328 | 31.635 | 10.618 | 125.89 | 677.85 |
| ff_85c_1v08_wcs | 39.423 | 36.799 | 29.367 | 63.096 | 530.12 |
| ss_85c_1v32_bcs | 53.835 | 35.099 | 32.353 | 177.83 | 678.47 |
| ff_85c_1v32_wcs | 44.81 | 36.719 | 33.647 | 446.68 | 530.3 |

The verdict of signoff over these corners is quoted below.

```
row psrr_10k, met on the schematic: 30.47076 dB (at least 30) at ss_m40c_1v08_bcs; 24 values from 30.471 to 54.869
row psrr_1m, met on the schematic: 31.63499 dB (at least 20) at ss_85c_1v08_bcs; 24 values from 31.635 to 36.799
row psrr_operating_point, missed on the schematic: 530.1187 mV (at least 558, at most 652) at ff_85c_1v08_wcs; 24 values from 530.12 to 678.47, 8 outside
```

### startup

The figures at each corner are listed below (runs in build/signoff/crossings.sim.startup/spec/startup/CORNER).

| corner | started | gate_ratio | start_us |
|---|---|---|---|
| ss_m40c_1v08_typ | 1 | 12.208 | 14.327 |
| ss_m40c_1v32_typ | 1 | 12.213 | 12.051 |
| ss_85c_1v08_typ | 1 | 12.535 | 19.947 |
| ss_85c_1v32_typ | 1 | 12.535 | 16.004 |
| ff_m40c_1v08_typ | 1 | 12.334 | 11.624 |
| ff_m40c_1v32_typ | 1 | 12.339 | 8.8473 |
| ff_85c_1v08_typ | 1 | 11.92 | 16.324 |
| ff_85c_1v32_typ | 1 | 11.93 | 12.584 |
| sf_m40c_1v08_typ | 1 | 12.261 | 12.277 |
| sf_m40c_1v32_typ | 1 | 12.266 | 10.023 |
| sf_85c_1v08_typ | 1 | 12.547 | 18.806 |
| sf_85c_1v32_typ | 1 | 12.549 | 15.635 |
| fs_m40c_1v08_typ | 1 | 12.331 | 13.373 |
| fs_m40c_1v32_typ | 1 | 12.335 | 10.418 |
| fs_85c_1v08_typ | 1 | 12.345 | 20.082 |
| fs_85c_1v32_typ | 1 | 12.348 | 16.59 |
| ss_m40c_1v08_bcs | 1 | 12.553 | 18.493 |
| ff_m40c_1v08_wcs | 1 | 12.146 | 12.043 |
| ss_m40c_1v32_bcs | 1 | 12.556 | 9.8012 |
| ff_m40c_1v32_wcs | 1 | 12.151 | 11.764 |
| ss_85c_1v08_bcs | 1 | 13.208 | 21.661 |
| ff_85c_1v08_wcs | 1 | 11.198 | 26.403 |
| ss_85c_1v32_bcs | 1 | 13.204 | 14.418 |
| ff_85c_1v32_wcs | 1 | 11.213 | 22.459 |

No row of startup is judged at these corners without mismatch.

### trim

The figures at each corner are listed below (runs in build/signoff/crossings.sim.trim/spec/trim/CORNER).

| corner | vref_untrimmed_mv | vref_trimmed_mv | code |
|---|---|---|---|
| tt_27c_1v20 | 598.81 | 598.81 | 16 |
| ss_m40c_1v08_typ | 642.86 | 598.87 | 3 |
| sf_m40c_1v08_typ | 642.1 | 601.52 | 4 |
| fs_m40c_1v08_typ | 561.92 | 600.45 | 29 |
| ff_m40c_1v08_typ | 564.57 | 600.33 | 28 |
| ss_m40c_1v08 | 626.18 | 599.87 | 8 |
| ss_m40c_1v08_bcs | 665.8 | 609.51 | 0 |
| ff_85c_1v32 | 583.83 | 599.32 | 21 |
| ff_85c_1v32_wcs | 550.85 | 594.42 | 31 |

The verdict of signoff over these corners is quoted below.

```
row accuracy, missed on the schematic: 609.5079 mV (at least 598, at most 602) at ss_m40c_1v08_bcs; 9 values from 594.42 to 609.51, 2 outside
row vref_typical, missed on the schematic: 665.7965 mV (at least 594, at most 606) at ss_m40c_1v08_bcs; 9 values from 550.85 to 665.8, 8 outside
row trim_centre, missed on the schematic: 665.7965 mV (at least 575, at most 635) at ss_m40c_1v08_bcs; 9 values from 550.85 to 665.8, 6 outside
```
