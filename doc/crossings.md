# Semper-bias crossings

## 1 Runs

The wake, loop, psrr and startup benches run outside CI at every process corner (ss, ff, sf, fs) crossed with -40 and 85 C and 1.08 and 1.32 V, with the passives typical, and again with the passives crossed against the transistors (ss with bcs, ff with wcs). The trim bench runs at ss with bcs and at ff with wcs passives. The configuration is crossings/crossings.toml, which includes signoff/semper_bias.toml and its locked limits and adds the crossing corners; it stays out of signoff/ because CI runs every configuration there. All figures are from the drawn core's extracted netlist with the other blocks' schematics, without mismatch, and are regenerated with:

    make crossings

## 2 Results

The figures below are from `make crossings` on the circuit of commit 330caa9 (the drawn core extracted in place of its schematic, the Miller capacitor at 58 um). signoff labels every row "on the schematic" because the other blocks are schematics. The injector fired once in every wake, every startup run ended with the pair at its operating point (gate_ratio 12.2 to 13.3), and the power-down current stayed at or under 79.0 nA, within the budget of 100 nA at every crossing. The misses fall in five groups, each listed in signoff/pending.

| group | crossings | figure | block |
|---|---|---|---|
| slow wake | ss with bcs passives at -40 C and 1.08 V; ff with wcs passives at 85 C and 1.08 V | after PD 27.9 us and after the ramp 27.3 us at the first, after the ramp 26.6 us at the second, against 25 | start-up and OTA loop speed; the hot one is analysed in the hot low-supply wake note; the cold one with strong passives comes from the 58 um Miller capacitor (23.6 and 23.2 us at 61 um, extracted wiring and wake note) |
| untrimmed process spread | ss with bcs and ff with wcs passives | VREF at code 16 678.6 and 530.2 mV, trimmed 620.2 mV at code 0 and 572.7 mV at code 31, outside 598 to 602 | core, untrimmed process spread note |
| rejection, hot and slow | ss at 85 C and 1.08 V with typical passives | psrr_10k 28.3 dB against 30 | OTA tail headroom at the low supply |
| operating point not found | ss at -40 C with typical and bcs passives, both supplies; ss with bcs passives at 85 C, both supplies; ff at 85 C and 1.32 V with typical passives (loop and psrr) | ngspice reached the DC and AC decks' operating point only through its transient fallback (found by reading each run's log for 'Transient op'), so the loop, psrr and wake_final figures there are void: a phase margin of 34.7 degrees and 22.6 dB at ss, -40 C, 1.08 V, and VREF at 609 to 1201 mV at ss; at ff, 85 C, 1.32 V the fallback landed on 574.8 mV, near the locked ff corner's 573.7 mV | operating-point hints, which come from ss_m40c_1v08 with its wcs passives |
| supply current | ss with bcs passives at 85 C | up to 17.2 uA | quoted as signoff printed it; the specification bounds the supply current at typical only |

The wake transients settle at every crossing, the void operating points included. VREF at code 16 moves from 529.6 to 656.9 mV over the crossings whose operating point converged, which the loop_operating_point window of 558 to 652 mV reports among its 13 misses; that is the process spread of the untrimmed reference, not a wrong state.

## 3 Figures by corner

<!-- runs -->

### wake

The figures at each corner are listed below (runs in build/signoff/crossings.sim.wake/spec/wake/CORNER).

| corner | pd_us | ramp_us | inject_fires_pd | inject_fires_ramp | inject_na | release_share | idd_pd_na | final_error_pct |
|---|---|---|---|---|---|---|---|---|
| ss_m40c_1v08_typ | 16.829 | 16.492 | 1 | 1 | 1.2478e-08 | 1.0573 | 0.28299 | 2.8576e+05 |
| ss_m40c_1v32_typ | 11.058 | 14.954 | 1 | 1 | 1.256e-08 | 0.62192 | 0.74302 | 2.4178e+05 |
| ss_85c_1v08_typ | 18.959 | 15.079 | 1 | 1 | 7.925e-05 | 1.0022 | 5.0183 | 2.0963e-05 |
| ss_85c_1v32_typ | 15.978 | 14.473 | 1 | 1 | 7.9844e-05 | 1.0473 | 6.4681 | 1.6957e-05 |
| ff_m40c_1v08_typ | 14.143 | 10.432 | 1 | 1 | 3.8618e-06 | 1.1227 | 3.1467 | 3.7678e-05 |
| ff_m40c_1v32_typ | 12.143 | 13.925 | 1 | 1 | 3.9945e-06 | 0.894 | 8.6927 | 7.1852e-05 |
| ff_85c_1v08_typ | 12.499 | 18.531 | 1 | 1 | 0.0056948 | 0.93688 | 58.974 | 7.5037e-05 |
| ff_85c_1v32_typ | 15.527 | 15.329 | 1 | 1 | 0.0057209 | 0.97677 | 79.017 | 0.00010427 |
| sf_m40c_1v08_typ | 14.043 | 12.872 | 1 | 1 | 8.0392e-07 | 1.0046 | 0.70916 | 3.6543e-05 |
| sf_m40c_1v32_typ | 11.835 | 14.242 | 1 | 1 | 8.2444e-07 | 0.65166 | 1.7898 | 4.8455e-05 |
| sf_85c_1v08_typ | 17.982 | 13.216 | 1 | 1 | 0.0012524 | 1.0199 | 19.196 | 4.6819e-05 |
| sf_85c_1v32_typ | 16.304 | 10.898 | 1 | 1 | 0.0013052 | 1.0731 | 24.206 | 4.9213e-05 |
| fs_m40c_1v08_typ | 14.753 | 13.492 | 1 | 1 | 4.5842e-08 | 1.0778 | 1.4642 | 8.2878e-05 |
| fs_m40c_1v32_typ | 12.253 | 15.099 | 1 | 1 | 4.633e-08 | 0.68046 | 4.2739 | 4.3626e-05 |
| fs_85c_1v08_typ | 18.749 | 22.168 | 1 | 1 | 0.00023848 | 0.88576 | 19.067 | 9.5312e-05 |
| fs_85c_1v32_typ | 12.777 | 17.788 | 1 | 1 | 0.00023217 | 0.97685 | 26.972 | 6.5285e-05 |
| ss_m40c_1v08_bcs | 27.884 | 27.265 | 1 | 1 | 1.2477e-08 | 1.2702 | 0.28208 | 4.7525e+05 |
| ff_m40c_1v08_wcs | 14.612 | 18.731 | 1 | 1 | 3.862e-06 | 0.80669 | 3.1471 | 3.9637e-05 |
| ss_m40c_1v32_bcs | 10.999 | 8.9891 | 1 | 1 | 1.256e-08 | 1.0825 | 0.74185 | 2.9986e+05 |
| ff_m40c_1v32_wcs | 16.066 | 20.435 | 1 | 1 | 3.9948e-06 | 0.53583 | 8.6924 | 7.3799e-05 |
| ss_85c_1v08_bcs | 22.268 | 22.77 | 1 | 1 | 7.923e-05 | 1.1293 | 5.0187 | 8725.7 |
| ff_85c_1v08_wcs | 23.854 | 26.645 | 1 | 1 | 0.0057033 | 0.82612 | 58.957 | 0.0025152 |
| ss_85c_1v32_bcs | 14.988 | 14.263 | 1 | 1 | 7.9829e-05 | 1.0642 | 6.4684 | 8768.2 |
| ff_85c_1v32_wcs | 19.092 | 23.608 | 1 | 1 | 0.005728 | 0.91217 | 78.997 | 0.0011365 |

The verdict of signoff over these corners is quoted below.

```
row wake_pd, missed on the schematic: 27.88416 us (at most 25) at ss_m40c_1v08_bcs; 24 values from 10.999 to 27.884, 1 outside
row wake_ramp, missed on the schematic: 27.26491 us (at most 25) at ss_m40c_1v08_bcs; 24 values from 8.9891 to 27.265, 2 outside
row startup_release, met on the schematic: 0.005728027 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 1.2477e-08 to 0.005728
row supply_current, missed on the schematic: 17.18249 uA (at most 12) at ss_85c_1v32_bcs; 24 values from 6.0808 to 17.182, 6 outside
row pd_current, met on the schematic: 79.01698 nA (at most 200) at ff_85c_1v32_typ; 24 values from 0.28208 to 79.017
row wake_pd_margin, missed on the schematic: 27.88416 us (at most 20) at ss_m40c_1v08_bcs; 24 values from 10.999 to 27.884, 3 outside
row wake_ramp_margin, missed on the schematic: 27.26491 us (at most 20) at ss_m40c_1v08_bcs; 24 values from 8.9891 to 27.265, 6 outside
row inject_once_pd, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row inject_once_ramp, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ; 24 values from 1 to 1
row wake_pd_crossed, met on the schematic: 19.09161 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 10.999 to 19.092
row wake_ramp_crossed, met on the schematic: 23.60785 us (at most 25) at ff_85c_1v08_wcs vdd=1.32; 24 values from 8.9891 to 23.608
row release_crossed, met on the schematic: 0.005728027 nA (at most 1) at ff_85c_1v08_wcs vdd=1.32; 24 values from 1.256e-08 to 0.005728
row inject_once_crossed, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.32; 24 values from 1 to 1
row wake_final_crossed, missed on the schematic: 299862.2 % (at most 0.5) at ss_m40c_1v08_bcs vdd=1.32; 24 values from 1.6957e-05 to 2.9986e+05, 6 outside
row wake_pd_crossed_hot, missed on the schematic: 27.88416 us (at most 25) at ss_m40c_1v08_bcs vdd=1.08; 24 values from 12.499 to 27.884, 2 outside
row wake_ramp_crossed_hot, missed on the schematic: 27.26491 us (at most 25) at ss_m40c_1v08_bcs vdd=1.08; 24 values from 10.432 to 27.265, 4 outside
row release_crossed_hot, met on the schematic: 0.005703307 nA (at most 1) at ff_85c_1v08_wcs vdd=1.08; 24 values from 1.2477e-08 to 0.0057033
row inject_once_crossed_hot, met on the schematic: 1 (at most 1) at ss_m40c_1v08_typ vdd=1.08; 24 values from 1 to 1
row wake_final_crossed_hot, missed on the schematic: 475245.2 % (at most 0.5) at ss_m40c_1v08_bcs vdd=1.08; 24 values from 2.0963e-05 to 4.7525e+05, 6 outside
row pd_current_budget, met on the schematic: 79.01698 nA (at most 100) at ff_85c_1v32_typ; 24 values from 0.28208 to 79.017
row leak_vref_switch, met on the schematic: 3.451957e-07 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 5.9281e-19 to 3.452e-07
row leak_b_switch, met on the schematic: 6.87653e-05 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 5.4365e-15 to 6.8765e-05
row leak_d1_switch, met on the schematic: 0.0007806734 nA (at most 1) at ff_85c_1v32_wcs; 24 values from 6.0622e-14 to 0.00078067
row wake_final, missed on the schematic: 475245.2 % (at most 0.5) at ss_m40c_1v08_bcs; 24 values from 1.6957e-05 to 4.7525e+05, 6 outside
```

### loop

The figures at each corner are listed below (runs in build/signoff/crossings.sim.loop/spec/loop/CORNER).

| corner | pm_deg | ugf_khz | vref_op_mv |
|---|---|---|---|
| ss_m40c_1v08_typ | 34.671 | 98.2 | 648.98 |
| ss_m40c_1v32_typ | 72.418 | 63.266 | 609.07 |
| ss_85c_1v08_typ | 58.572 | 38.379 | 656 |
| ss_85c_1v32_typ | 70.576 | 39.883 | 656.85 |
| ff_m40c_1v08_typ | 71.443 | 57.695 | 548.66 |
| ff_m40c_1v32_typ | 72.087 | 58.448 | 549.86 |
| ff_85c_1v08_typ | 69.759 | 32.331 | 547.17 |
| ff_85c_1v32_typ | 71.17 | 34.526 | 574.76 |
| sf_m40c_1v08_typ | 69.542 | 71.77 | 633.73 |
| sf_m40c_1v32_typ | 71.514 | 73.412 | 635.4 |
| sf_85c_1v08_typ | 68.743 | 37.975 | 630.29 |
| sf_85c_1v32_typ | 70.679 | 38.736 | 631.27 |
| fs_m40c_1v08_typ | 70.849 | 60.02 | 570.46 |
| fs_m40c_1v32_typ | 72.275 | 61.254 | 571.67 |
| fs_85c_1v08_typ | 69.148 | 32.3 | 567.34 |
| fs_85c_1v32_typ | 70.564 | 32.912 | 567.78 |
| ss_m40c_1v08_bcs | 299.54 | 188.97 | 816.09 |
| ff_m40c_1v08_wcs | 75.423 | 48.401 | 538.5 |
| ss_m40c_1v32_bcs | 66.37 | 93.363 | 670.81 |
| ff_m40c_1v32_wcs | 76.078 | 49.114 | 539.75 |
| ss_85c_1v08_bcs | 311.15 | 0.060311 | 966.5 |
| ff_85c_1v08_wcs | 71.578 | 26.354 | 529.63 |
| ss_85c_1v32_bcs | 285.56 | 0.27119 | 1201.2 |
| ff_85c_1v32_wcs | 71.817 | 26.724 | 530.11 |

The verdict of signoff over these corners is quoted below.

```
row stability, missed on the schematic: 34.6714 deg (at least 50) at ss_m40c_1v08_typ; 24 values from 34.671 to 311.15, 1 outside
row loop_operating_point, missed on the schematic: 1201.197 mV (at least 558, at most 652) at ss_85c_1v32_bcs; 24 values from 529.63 to 1201.2, 13 outside
```

### psrr

The figures at each corner are listed below (runs in build/signoff/crossings.sim.psrr/spec/psrr/CORNER).

| corner | db_10k | db_1m | vref_op_mv |
|---|---|---|---|
| ss_m40c_1v08_typ | 22.592 | 30.436 | 649.46 |
| ss_m40c_1v32_typ | 43.244 | 31.347 | 608.8 |
| ss_85c_1v08_typ | 28.274 | 31.948 | 656 |
| ss_85c_1v32_typ | 40.845 | 32.793 | 656.85 |
| ff_m40c_1v08_typ | 41.804 | 32.371 | 548.66 |
| ff_m40c_1v32_typ | 45.686 | 31.998 | 549.86 |
| ff_85c_1v08_typ | 38.049 | 33.905 | 547.17 |
| ff_85c_1v32_typ | 42.044 | 33.469 | 574.75 |
| sf_m40c_1v08_typ | 40.633 | 31.778 | 633.73 |
| sf_m40c_1v32_typ | 44.376 | 31.407 | 635.4 |
| sf_85c_1v08_typ | 42.008 | 33.019 | 630.29 |
| sf_85c_1v32_typ | 41.622 | 33.027 | 631.27 |
| fs_m40c_1v08_typ | 42.371 | 32.147 | 570.46 |
| fs_m40c_1v32_typ | 45.43 | 31.72 | 571.67 |
| fs_85c_1v08_typ | 40.447 | 33.662 | 567.34 |
| fs_85c_1v32_typ | 40.116 | 33.45 | 567.79 |
| ss_m40c_1v08_bcs | -27.672 | 22.978 | 815.48 |
| ff_m40c_1v08_wcs | 40.73 | 32.807 | 538.5 |
| ss_m40c_1v32_bcs | 44.176 | 30.544 | 670.8 |
| ff_m40c_1v32_wcs | 44.49 | 32.511 | 539.75 |
| ss_85c_1v08_bcs | -0.054616 | 1.6956 | 966.5 |
| ff_85c_1v08_wcs | 36.044 | 34.564 | 529.63 |
| ss_85c_1v32_bcs | 45.068 | 32.273 | 1201.2 |
| ff_85c_1v32_wcs | 39.614 | 34.378 | 530.11 |

The verdict of signoff over these corners is quoted below.

```
row psrr_10k, missed on the schematic: -27.67168 dB (at least 30) at ss_m40c_1v08_bcs; 24 values from -27.672 to 45.686, 4 outside
row psrr_1m, missed on the schematic: 1.695581 dB (at least 20) at ss_85c_1v08_bcs; 24 values from 1.6956 to 34.564, 1 outside
row psrr_operating_point, missed on the schematic: 1201.198 mV (at least 558, at most 652) at ss_85c_1v32_bcs; 24 values from 529.63 to 1201.2, 13 outside
```

### startup

The figures at each corner are listed below (runs in build/signoff/crossings.sim.startup/spec/startup/CORNER).

| corner | started | gate_ratio | start_us |
|---|---|---|---|
| ss_m40c_1v08_typ | 1 | 12.443 | 16.551 |
| ss_m40c_1v32_typ | 1 | 12.442 | 13.615 |
| ss_85c_1v08_typ | 1 | 12.667 | 18.713 |
| ss_85c_1v32_typ | 1 | 12.661 | 15.115 |
| ff_m40c_1v08_typ | 1 | 12.52 | 13.564 |
| ff_m40c_1v32_typ | 1 | 12.531 | 11.723 |
| ff_85c_1v08_typ | 1 | 12.547 | 12.922 |
| ff_85c_1v32_typ | 1 | 12.558 | 14.347 |
| sf_m40c_1v08_typ | 1 | 12.478 | 13.815 |
| sf_m40c_1v32_typ | 1 | 12.486 | 10.977 |
| sf_85c_1v08_typ | 1 | 12.663 | 17.602 |
| sf_85c_1v32_typ | 1 | 12.668 | 15.764 |
| fs_m40c_1v08_typ | 1 | 12.53 | 14.186 |
| fs_m40c_1v32_typ | 1 | 12.536 | 11.106 |
| fs_85c_1v08_typ | 1 | 12.643 | 19.305 |
| fs_85c_1v32_typ | 1 | 12.647 | 10.804 |
| ss_m40c_1v08_bcs | 1 | 12.789 | 26.471 |
| ff_m40c_1v08_wcs | 1 | 12.349 | 13.222 |
| ss_m40c_1v32_bcs | 1 | 12.771 | 10.885 |
| ff_m40c_1v32_wcs | 1 | 12.363 | 17.396 |
| ss_85c_1v08_bcs | 1 | 13.317 | 22.068 |
| ff_85c_1v08_wcs | 1 | 12.18 | 23.98 |
| ss_85c_1v32_bcs | 1 | 13.278 | 14.749 |
| ff_85c_1v32_wcs | 1 | 12.196 | 19.89 |

No row of startup is judged at these corners without mismatch.

### trim

The figures at each corner are listed below (runs in build/signoff/crossings.sim.trim/spec/trim/CORNER).

| corner | vref_untrimmed_mv | vref_trimmed_mv | code |
|---|---|---|---|
| ss_m40c_1v08_bcs | 678.56 | 620.22 | 0 |
| ff_85c_1v32_wcs | 530.25 | 572.69 | 31 |

The verdict of signoff over these corners is quoted below.

```
row accuracy, missed on the schematic: 572.686 mV (at least 598, at most 602) at ff_85c_1v32_wcs; 2 values from 572.69 to 620.22, 2 outside
row vref_typical, missed on the schematic: 678.5565 mV (at least 594, at most 606) at ss_m40c_1v08_bcs; 2 values from 530.25 to 678.56, 2 outside
row trim_centre, missed on the schematic: 530.2484 mV (at least 575, at most 635) at ff_85c_1v32_wcs; 2 values from 530.25 to 678.56, 2 outside
```
