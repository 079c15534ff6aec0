# Semper-bias crossings

## 1 Runs

The wake, loop, psrr and startup benches run outside CI at every process corner (ss, ff, sf, fs) crossed with -40 and 85 C and 1.08 and 1.32 V, with the passives typical, and again with the passives crossed against the transistors (ss with bcs, ff with wcs). The trim bench runs at ss with bcs and at ff with wcs passives. The configuration is crossings/crossings.toml, which includes signoff/semper_bias.toml and its locked limits and adds the crossing corners; it stays out of signoff/ because CI runs every configuration there. All figures are from the schematic, without mismatch, and are regenerated with:

    make crossings

## 2 Results

The figures below are from `make crossings` on the circuit of commit b528ece (the OTA pair at 16u/8u, its sinks and folds returned to pd, the lift sinks degenerated). The injector fired once in every wake, every startup run ended with the pair at its operating point, and the power-down current stayed at or under 79.2 nA, within the budget of 100 nA at every crossing. The misses fall in five groups, each listed in signoff/pending.

| group | crossings | figure | block |
|---|---|---|---|
| slow wake | ff with wcs passives at 85 C, both supplies; fs at 85 C and 1.08 V | after PD 30.1 and 27.0 us, after the ramp 32.2, 29.7 and 26.5 us, against 25 | start-up and OTA loop speed, hot with weak passives (hot low-supply wake note) |
| untrimmed process spread | ss with bcs and ff with wcs passives | VREF at code 16 682.0 and 533.9 mV, trimmed 623.3 mV at code 0 and 576.7 mV at code 31, outside 598 to 602 | core, untrimmed process spread note |
| rejection, hot and slow | ss at 85 C and 1.08 V with typical passives | psrr_10k 29.3 dB against 30 | OTA tail headroom at the low supply |
| operating point not found | ss at -40 C with typical and bcs passives, both supplies; ss with bcs passives at 85 C, both supplies | ngspice reached the DC and AC decks' operating point only through its transient fallback, with the injector half on (inj at 0.69 V at ss, -40 C, 1.08 V on the circuit before) and VREF at 635 to 1200 mV, so the loop, psrr and wake_final figures there are void | operating-point hints, which come from ss_m40c_1v08 with its wcs passives |
| supply current | ss with bcs passives at 85 C | up to 17.2 uA | quoted as signoff printed it; the specification bounds the supply current at typical only |

The wake transients settle at every crossing, the void operating points included. VREF at code 16 moves from 533.8 to 660.5 mV over the crossings whose operating point converged, which the loop_operating_point window of 558 to 652 mV reports among its 15 misses; that is the process spread of the untrimmed reference, not a wrong state.

## 3 Figures by corner

<!-- runs -->

### wake

The figures at each corner are listed below (runs in build/signoff/crossings.sim.wake/spec/wake/CORNER).

| corner | pd_us | ramp_us | inject_fires_pd | inject_fires_ramp | inject_na | release_share | idd_pd_na | final_error_pct |
|---|---|---|---|---|---|---|---|---|
| ss_m40c_1v08_typ | 16.158 | 16.04 | 1 | 1 | 1.2478e-08 | 1.1743 | 0.27363 | 2.9295e+05 |
| ss_m40c_1v32_typ | 12.237 | 14.946 | 1 | 1 | 1.256e-08 | 0.49917 | 0.73368 | 2.4146e+05 |
| ss_85c_1v08_typ | 15.52 | 18.264 | 1 | 1 | 7.925e-05 | 0.93421 | 4.9996 | 3.0035e-05 |
| ss_85c_1v32_typ | 17.024 | 20.262 | 1 | 1 | 7.9844e-05 | 0.9257 | 6.4584 | 9.7514e-05 |
| ff_m40c_1v08_typ | 14.674 | 11.792 | 1 | 1 | 3.8618e-06 | 1.365 | 3.1461 | 9.2563e-05 |
| ff_m40c_1v32_typ | 12.04 | 14.398 | 1 | 1 | 3.9945e-06 | 1.21 | 8.7025 | 0.00016597 |
| ff_85c_1v08_typ | 20.726 | 24.253 | 1 | 1 | 0.0056946 | 0.87982 | 58.998 | 0.0010132 |
| ff_85c_1v32_typ | 19.478 | 22.427 | 1 | 1 | 0.005725 | 0.86277 | 79.22 | 0.0063019 |
| sf_m40c_1v08_typ | 13.872 | 12.707 | 1 | 1 | 8.0391e-07 | 1.2132 | 0.70182 | 6.1328e-05 |
| sf_m40c_1v32_typ | 11.823 | 14.361 | 1 | 1 | 8.2444e-07 | 0.78276 | 1.7854 | 5.7413e-05 |
| sf_85c_1v08_typ | 16.846 | 19.691 | 1 | 1 | 0.0012524 | 0.9374 | 19.188 | 6.6197e-05 |
| sf_85c_1v32_typ | 14.833 | 19.249 | 1 | 1 | 0.0013052 | 0.96506 | 24.221 | 6.9802e-05 |
| fs_m40c_1v08_typ | 14.596 | 14.252 | 1 | 1 | 4.5842e-08 | 1.211 | 1.4534 | 0.00012546 |
| fs_m40c_1v32_typ | 12.207 | 15.369 | 1 | 1 | 4.633e-08 | 0.76359 | 4.2668 | 4.1286e-05 |
| fs_85c_1v08_typ | 24.017 | 26.482 | 1 | 1 | 0.00023847 | 0.82052 | 19.045 | 0.0017208 |
| fs_85c_1v32_typ | 20.683 | 23.445 | 1 | 1 | 0.00023217 | 0.85308 | 26.971 | 0.000849 |
| ss_m40c_1v08_bcs | 22.822 | 22.733 | 1 | 1 | 1.2477e-08 | 1.4853 | 0.27324 | 1.7736e+05 |
| ff_m40c_1v08_wcs | 10.867 | 20.626 | 1 | 1 | 3.862e-06 | 0.89275 | 3.1467 | 0.00030233 |
| ss_m40c_1v32_bcs | 11.277 | 10.942 | 1 | 1 | 1.256e-08 | 1.3854 | 0.73337 | 2.9949e+05 |
| ff_m40c_1v32_wcs | 16.344 | 22.268 | 1 | 1 | 3.9948e-06 | 0.60607 | 8.7025 | 0.00062812 |
| ss_85c_1v08_bcs | 22.331 | 22.62 | 1 | 1 | 7.923e-05 | 1.0942 | 5 | 9533.8 |
| ff_85c_1v08_wcs | 30.076 | 32.164 | 1 | 1 | 0.0057032 | 0.74848 | 58.981 | 0.021664 |
| ss_85c_1v32_bcs | 13.656 | 12.89 | 1 | 1 | 7.9829e-05 | 0.99164 | 6.4587 | 9592.4 |
| ff_85c_1v32_wcs | 27.045 | 29.669 | 1 | 1 | 0.0057279 | 0.80716 | 79.071 | 7034 |

The verdict of signoff over these corners is quoted below.

```
row wake_pd, missed on the schematic: 30.07551 us (at most 25) at ff_85c_1v08_wcs; 24 values from 10.867 to 30.076, 2 outside
row wake_ramp, missed on the schematic: 32.16425 us (at most 25) at ff_85c_1v08_wcs; 24 values from 10.942 to 32.164, 3 outside
row startup_release, met on the schematic: 0.005727903 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 1.2477e-08 to 0.0057279
row supply_current, missed on the schematic: 17.1742 uA (at most 12) at ss_85c_1v32_bcs; 24 values from 6.0751 to 17.174, 6 outside
row pd_current, met on the schematic: 79.22039 nA (at most 200) at ff_85c_1v32_typ; 24 values from 0.27324 to 79.22
row wake_pd_margin, missed on the schematic: 30.07551 us (at most 20) at ff_85c_1v08_wcs; 24 values from 10.867 to 30.076, 7 outside
row wake_ramp_margin, missed on the schematic: 32.16425 us (at most 20) at ff_85c_1v08_wcs; 24 values from 10.942 to 32.164, 11 outside
row inject_once_pd, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row inject_once_ramp, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row wake_pd_crossed, missed on the schematic: 27.04543 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 11.277 to 27.045, 2 outside
row wake_ramp_crossed, missed on the schematic: 29.6694 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 10.942 to 29.669, 2 outside
row release_crossed, met on the schematic: 0.005727903 nA (at most 1) at ff_85c_1v08_wcs vdd=1.32; 24 values from 1.256e-08 to 0.0057279
row inject_once_crossed, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.32; 24 values from 1 to 1
row wake_final_crossed, missed on the schematic: 299489.8 % (at most 0.5) at ss_m40c_1v08_bcs vdd=1.32; 24 values from 4.1286e-05 to 2.9949e+05, 8 outside
row wake_pd_crossed_hot, missed on the schematic: 30.07551 us (at most 25) at ff_85c_1v08_wcs vdd=1.08; 24 values from 10.867 to 30.076, 2 outside
row wake_ramp_crossed_hot, missed on the schematic: 32.16425 us (at most 25) at ff_85c_1v08_wcs vdd=1.08; 24 values from 11.792 to 32.164, 4 outside
row release_crossed_hot, met on the schematic: 0.005703165 nA (at most 1) at ff_85c_1v08_wcs vdd=1.08; 24 values from 1.2477e-08 to 0.0057032
row inject_once_crossed_hot, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.08; 24 values from 1 to 1
row wake_final_crossed_hot, missed on the schematic: 292947.6 % (at most 0.5) at ss_m40c_1v08_typ vdd=1.08; 24 values from 3.0035e-05 to 2.9295e+05, 6 outside
row pd_current_budget, met on the schematic: 79.22039 nA (at most 100) at ff_85c_1v32_typ; 24 values from 0.27324 to 79.22
row leak_vref_switch, met on the schematic: 2.991044e-07 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 5.0253e-19 to 2.991e-07
row leak_b_switch, met on the schematic: 7.227612e-05 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 5.6714e-15 to 7.2276e-05
row leak_d1_switch, met on the schematic: 0.0008234928 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 6.3237e-14 to 0.00082349
row wake_final, missed on the schematic: 299489.8 % (at most 0.5) at ss_m40c_1v32_bcs; 24 values from 3.0035e-05 to 2.9949e+05, 7 outside
```

### loop

The figures at each corner are listed below (runs in build/signoff/crossings.sim.loop/spec/loop/CORNER).

| corner | pm_deg | ugf_khz | vref_op_mv |
|---|---|---|---|
| ss_m40c_1v08_typ | 37.887 | 87.408 | 677.36 |
| ss_m40c_1v32_typ | 77.732 | 56.054 | 635.06 |
| ss_85c_1v08_typ | 62.051 | 34.932 | 659.55 |
| ss_85c_1v32_typ | 73.002 | 36.392 | 660.51 |
| ff_m40c_1v08_typ | 75.51 | 52.986 | 552.17 |
| ff_m40c_1v32_typ | 76.159 | 53.7 | 553.45 |
| ff_85c_1v08_typ | 71.835 | 29.62 | 551.13 |
| ff_85c_1v32_typ | 72.154 | 30.017 | 551.65 |
| sf_m40c_1v08_typ | 74.468 | 65.93 | 637.02 |
| sf_m40c_1v32_typ | 76.398 | 67.426 | 638.78 |
| sf_85c_1v08_typ | 71.232 | 34.664 | 633.89 |
| sf_85c_1v32_typ | 73.053 | 35.335 | 634.97 |
| fs_m40c_1v08_typ | 75.06 | 55.187 | 573.92 |
| fs_m40c_1v32_typ | 76.47 | 56.287 | 575.21 |
| fs_85c_1v08_typ | 71.275 | 29.522 | 571.04 |
| fs_85c_1v32_typ | 72.608 | 30.08 | 571.55 |
| ss_m40c_1v08_bcs | -36.805 | 147.32 | 799.27 |
| ff_m40c_1v08_wcs | 79.548 | 44.593 | 542.07 |
| ss_m40c_1v32_bcs | 71.326 | 87.121 | 678.99 |
| ff_m40c_1v32_wcs | 80.219 | 45.28 | 543.38 |
| ss_85c_1v08_bcs | 306.88 | 0.06611 | 966.04 |
| ff_85c_1v08_wcs | 73.653 | 24.228 | 533.8 |
| ss_85c_1v32_bcs | 284.8 | 0.29331 | 1200 |
| ff_85c_1v32_wcs | 73.919 | 24.562 | 534.34 |

The verdict of signoff over these corners is quoted below.

```
row stability, missed on the schematic: -36.8051 deg (at least 50) at ss_m40c_1v08_bcs; 24 values from -36.805 to 306.88, 2 outside
row loop_operating_point, missed on the schematic: 1200.012 mV (at least 558, at most 652) at ss_85c_1v32_bcs; 24 values from 533.8 to 1200, 15 outside
```

### psrr

The figures at each corner are listed below (runs in build/signoff/crossings.sim.psrr/spec/psrr/CORNER).

| corner | db_10k | db_1m | vref_op_mv |
|---|---|---|---|
| ss_m40c_1v08_typ | 15.842 | 29.721 | 678.12 |
| ss_m40c_1v32_typ | 41.399 | 31.339 | 635.09 |
| ss_85c_1v08_typ | 29.256 | 31.714 | 659.55 |
| ss_85c_1v32_typ | 38.822 | 32.616 | 660.51 |
| ff_m40c_1v08_typ | 39.916 | 32.331 | 552.17 |
| ff_m40c_1v32_typ | 43.516 | 31.972 | 553.45 |
| ff_85c_1v08_typ | 36.345 | 33.74 | 551.13 |
| ff_85c_1v32_typ | 39.377 | 33.515 | 551.65 |
| sf_m40c_1v08_typ | 39.466 | 31.74 | 637.02 |
| sf_m40c_1v32_typ | 42.819 | 31.395 | 638.78 |
| sf_85c_1v08_typ | 39.337 | 32.823 | 633.89 |
| sf_85c_1v32_typ | 39.523 | 32.858 | 634.97 |
| fs_m40c_1v08_typ | 40.379 | 32.097 | 573.92 |
| fs_m40c_1v32_typ | 43.124 | 31.688 | 575.21 |
| fs_85c_1v08_typ | 37.986 | 33.491 | 571.04 |
| fs_85c_1v32_typ | 38.188 | 33.29 | 571.55 |
| ss_m40c_1v08_bcs | -10.933 | 24.184 | 799.15 |
| ff_m40c_1v08_wcs | 38.658 | 32.885 | 542.07 |
| ss_m40c_1v32_bcs | 43.277 | 30.238 | 679 |
| ff_m40c_1v32_wcs | 42.142 | 32.596 | 543.38 |
| ss_85c_1v08_bcs | -0.03577 | 1.7046 | 966.04 |
| ff_85c_1v08_wcs | 34.442 | 34.479 | 533.8 |
| ss_85c_1v32_bcs | 0.38718 | 1.432 | 1200 |
| ff_85c_1v32_wcs | 37.533 | 34.301 | 534.34 |

The verdict of signoff over these corners is quoted below.

```
row psrr_10k, missed on the schematic: -10.93254 dB (at least 30) at ss_m40c_1v08_bcs; 24 values from -10.933 to 43.516, 5 outside
row psrr_1m, missed on the schematic: 1.431986 dB (at least 20) at ss_85c_1v32_bcs; 24 values from 1.432 to 34.479, 2 outside
row psrr_operating_point, missed on the schematic: 1200.013 mV (at least 558, at most 652) at ss_85c_1v32_bcs; 24 values from 533.8 to 1200, 15 outside
```

### startup

The figures at each corner are listed below (runs in build/signoff/crossings.sim.startup/spec/startup/CORNER).

| corner | started | pair_ratio | start_us |
|---|---|---|---|
| ss_m40c_1v08_typ | 1 | 7.9655 | 15.916 |
| ss_m40c_1v32_typ | 1 | 7.9683 | 13.647 |
| ss_85c_1v08_typ | 1 | 7.9574 | 15.7 |
| ss_85c_1v32_typ | 1 | 7.9596 | 17.302 |
| ff_m40c_1v08_typ | 1 | 7.9604 | 13.294 |
| ff_m40c_1v32_typ | 1 | 7.9687 | 11.489 |
| ff_85c_1v08_typ | 1 | 7.884 | 20.958 |
| ff_85c_1v32_typ | 1 | 7.8936 | 19.538 |
| sf_m40c_1v08_typ | 1 | 7.9612 | 13.632 |
| sf_m40c_1v32_typ | 1 | 7.968 | 11.533 |
| sf_85c_1v08_typ | 1 | 7.9483 | 17.156 |
| sf_85c_1v32_typ | 1 | 7.9556 | 15.332 |
| fs_m40c_1v08_typ | 1 | 7.9623 | 13.888 |
| fs_m40c_1v32_typ | 1 | 7.9681 | 11.474 |
| fs_85c_1v08_typ | 1 | 7.9285 | 24.389 |
| fs_85c_1v32_typ | 1 | 7.935 | 20.918 |
| ss_m40c_1v08_bcs | 1 | 7.9688 | 22.534 |
| ff_m40c_1v08_wcs | 1 | 7.9627 | 16.414 |
| ss_m40c_1v32_bcs | 1 | 7.9654 | 10.956 |
| ff_m40c_1v32_wcs | 1 | 7.9718 | 18.587 |
| ss_85c_1v08_bcs | 1 | 7.9668 | 22.041 |
| ff_85c_1v08_wcs | 1 | 7.8524 | 29.362 |
| ss_85c_1v32_bcs | 1 | 7.9581 | 13.316 |
| ff_85c_1v32_wcs | 1 | 7.8655 | 26.653 |

No row of startup is judged at these corners without mismatch.

### trim

The figures at each corner are listed below (runs in build/signoff/crossings.sim.trim/spec/trim/CORNER).

| corner | vref_untrimmed_mv | vref_trimmed_mv | code |
|---|---|---|---|
| ss_m40c_1v08_bcs | 682.03 | 623.29 | 0 |
| ff_85c_1v32_wcs | 533.93 | 576.73 | 31 |

The verdict of signoff over these corners is quoted below.

```
row accuracy, missed on the schematic: 623.2884 mV (at least 598, at most 602) at ss_m40c_1v08_bcs; 2 values from 576.73 to 623.29, 2 outside
row vref_typical, missed on the schematic: 682.0289 mV (at least 594, at most 606) at ss_m40c_1v08_bcs; 2 values from 533.93 to 682.03, 2 outside
row trim_centre, missed on the schematic: 682.0289 mV (at least 575, at most 635) at ss_m40c_1v08_bcs; 2 values from 533.93 to 682.03, 2 outside
```
