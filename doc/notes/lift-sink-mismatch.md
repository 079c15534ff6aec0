# Lift sinks and the pair's offset gain set the untrimmed sigma

## 1 Seen

On the merged circuit (attempt 19 of the drift note) the untrimmed sigma of
VREF at code 16 was 28.7 mV over 30 seeds, from 558.7 to 689.7 mV, against
6.85 mV on the first-cut core with the same OTA and mirror. One sample
(sample 11, 689.7 mV untrimmed) could not be trimmed and read 628.4 mV at code
0, so the row accuracy_mismatch was missed (`signoff sim -j 3 --samples 30
--corner tt_27c_1v20 signoff/semper_bias.toml trim`, schematic).

mismatch_terms gave a root sum of 31.07 mV (`signoff sim --samples 0
--corner tt_27c_1v20 signoff/semper_bias.toml mismatch_terms`):

| group | sigma of VREF (mV) | first-cut core (mV) |
|---|---|---|
| replica_tl (lift sinks, replicas, translinear loop, copies) | 28.32 | 2.24 |
| pair | 9.74 | 4.16 |
| ota_load | 5.15 | 3.31 |
| mirror_ab | 4.24 | 2.85 |
| r_core | 3.46 | 2.54 |
| ota_pair | 3.36 | 2.10 |
| mirror_out | 0.94 | 0.96 |
| r6 | 0.47 | 0.45 |
| all | 31.07 | 7.30 |

The five lift sinks alone count 27.0 mV: xml2 19.0, xml1 14.8, xml7 9.8,
xml6 6.8 and the master xmnl 3.2 mV. M2 counts 9.5 mV.

## 2 Cause

Two effects multiply.

The pair's drains are lifted by Rl times a copy of I_PTAT from an sg13_hv
sink of 8u/4u in weak inversion (gm/I near 23 /V at tt and 27 C). A
threshold step of one sigma (1.24 mV) moves a sink's current by about 3 % and
its lift of about 110 mV by about 3 mV, and a difference between the lifts of
M1 and M2 acts as an offset of the pair.

The pair's offset reaches VREF with a gain near 15, against 5.6 in the
plan. In a transient deck built from the drift bench's netlist at
tt_27c_1v20 and code 16, 1 mV in series with the OTA's a input moved V(a) -
V(b) by 1.13 mV and VREF by 17.1 mV. The offset unbalances R2 and R3 by
(V(a) - V(b)) / R2, 2.8 nA, which is 2.4 % of I_PTAT (117 nA), because R2
I_PTAT is only about 47 mV. The pair's currents then part by 3 %, V(a) -
V(d1) moved 1.99 mV, and the lift currents and V(b) follow I_PTAT. Because
each lift current also returns through R1, R1 carries twice I_PTAT, which
halves I_PTAT for a given pair voltage and doubles this effect.

A sink's error is partly cancelled inside the pair. When a sink draws more,
the pair device beside it carries less and its gate-source voltage falls by
the current error over gm, so the drain moves by about (Rl - 1/gm) times the
current error and not by Rl times it. Shorter lift resistors therefore cut the
sink terms faster than the lift itself. Rl of 1u/344u took xml2's step from
19.0 to 6.0 mV and 1u/200u to 1.7 mV. The lift, however, also puts a PTAT
voltage into V(b) and keeps M1 saturated at ff and 85 C. With the shorter
lifts the drift turned strongly negative, and once R1 was shortened to
restore the balance, I_PTAT and with it the sink terms rose again (about 18 mV
over the leading devices) while the drift at ff_85c_1v32 rose to about 200 ppm/C, because M1
left saturation there. Twice the sink current on half the resistor behaved
the same way, since the extra current also flows in R1. These figures come
from operating points and from wakes at -40, 27 and 85 C in decks built from
the benches' netlists, with a box drift taken over those three points. They
screened sizes, and no row was judged on them.

## 3 Design

Every lift sink and the sink master now sit on a source resistor of rhigh,
1u/260u (about 0.36 MOhm). At tt and 27 C each drops 43 mV, which halves a
sink's effective gm/I to about 12 /V, so a threshold error moves the lift
current by half as much. The drop grows to 54 mV at ff and 85 C, where g1
still leaves the sink 0.13 V (4.2 VT) of drain-source. The sinks stay 8u/4u in
weak inversion, whose saturation voltage is the smallest for their current.
Rs, R1 to R5, the lifts and R6 are unchanged.

## 4 Attempts

The attempts are numbered on from the drift note. Every figure is on the
schematic and comes from one of these commands (C is the corner, B the
bench):

- drift: `signoff sim -j 3 --samples 0 --corner tt_27c_1v20,ss_m40c_1v08,ff_85c_1v32 signoff/semper_bias.toml drift`
- trim: `signoff sim -j 3 --samples 30 --corner C signoff/semper_bias.toml trim`
- mismatch_terms: `signoff sim -j 3 --samples 0 --corner tt_27c_1v20 signoff/semper_bias.toml mismatch_terms`
- wake, loop and psrr: `signoff sim -j 3 --samples 0 --corner tt_27c_1v20,ss_m40c_1v08,ff_85c_1v32 signoff/semper_bias.toml B`

The changes tried are listed first.

| attempt | change | kept |
|---|---|---|
| 20 | sinks 3u/10.7u (same 32 um2, gm/I about 17 /V), Rs 2u/132u for their headroom | no, vref_typical missed |
| 21 | sinks 8u/4u on source resistors of 1u/350u, Rs 2u/140u, R6 base 84 units | no, psrr_10k missed at ss |
| 22 | sinks 8u/4u on source resistors of 1u/260u, Rs back to 2u/115u | yes |
| 23 | attempt 22 with twice the sink area (11.3u/5.7u; 8u/8u and 11.3u/5.7u with a master of twice the current) | no, wake_ramp_margin missed at ss |

Their figures are given next. Drift is in ppm/C and vref_range in mV, each at
tt_27c_1v20 / ss_m40c_1v08 / ff_85c_1v32. A dash marks a bench that was not
run on that attempt.

| figure | 19 (before) | 20 | 21 | 22 | 23 |
|---|---|---|---|---|---|
| drift | 48.3 / 117.5 / 116.5 | 43.1 / 111.7 / 132.1 | 41.3 / 107.4 / 126.7 | 53.3 / 124.4 / 135.1 | - |
| vref_range | 2.4 / 4.9 / 7.3 | 2.0 / 5.1 / 8.2 | 3.5 / 4.8 / 6.3 | 2.2 / 5.6 / 8.3 | - |
| untrimmed VREF at tt, code 16 (mV) | 603.3 | 606.3 | 601.5 | 602.7 | - |
| untrimmed sigma at tt, 30 seeds (mV) | 27.6 | 20.5 | 16.1 | 17.2 | - |
| untrimmed range at tt (mV) | 547 to 662 | 565.2 to 652.6 | 567.7 to 638.5 | 566.3 to 642.4 | - |
| trimmed range at tt (mV) | down to 590.1 | 598.37 to 601.47 | 598.39 to 601.69 | 598.53 to 601.53 | - |
| accuracy_mismatch at tt | missed (2 samples) | met | met | met | - |
| mismatch_terms sigma_rss (mV) | 31.2 | - | - | 19.3 | - |
| wake_ramp, ss (us) | 19.4 | - | 18.0 | 19.6 | 21.3 / 20.2 / 20.3 |
| loop pm (deg) | 74 / 72 / 70 | - | 74.4 / 61.8 / 70.4 | 74.1 / 72.4 / 70.0 | - |
| psrr_10k (dB) | 39.0 / 34.0 / 41.1 | - | 39.5 / 25.4 / 41.5 | 39.0 / 34.0 / 41.4 | - |

In attempt 21 the higher s raised V(a) at ss and -40 C, and the rejection at
10 kHz and ss_m40c_1v08 followed Rs: 34.2, 29.2 and 25.4 dB with Rs of 115,
128 and 140 um on the same sinks (psrr at ss_m40c_1v08 alone). Attempt 20
raised the untrimmed VREF at typical above the 606 mV of vref_typical for the
same reason.

mismatch_terms on attempt 22 gives these groups:

| group | 19 (mV) | 22 (mV) |
|---|---|---|
| replica_tl | 28.36 | 14.45 |
| pair | 9.75 | 9.69 |
| ota_pair | 4.74 | 4.72 |
| ota_load | 4.25 | 4.24 |
| mirror_ab | 4.24 | 4.23 |
| r_core | 3.46 | 3.45 |
| mirror_out | 0.94 | 0.94 |
| r6 | 0.47 | 0.47 |
| all | 31.17 | 19.33 |

The sinks' threshold steps are now xml2 8.4, xml1 6.2, xml7 4.1 and xml6
3.0 mV, and their source resistors add 1.2 mV at most. M2 is the largest
single term at 9.4 mV, then M7 at 4.4 mV and M6 at 3.4 mV.

On attempt 22 the wake gives 13.6 / 15.7 / 14.1 us after PD and 16.2 / 19.6 /
13.3 us after the supply ramp, the injector fires once in every wake, and the
power-down current at ff_85c_1v32 is 79.1 nA. The startup bench over 30
seeds at tt_27c_1v20 (`signoff sim -j 3 --samples 30 --corner tt_27c_1v20
signoff/semper_bias.toml startup`) leaves the pair conducting in every sample
at 27 and at -40 C, so startup_yield and startup_yield_cold are met.

## 5 Corners and open items

The trim over 30 seeds at the other two locked corners (trim command at
ss_m40c_1v08 and ff_85c_1v32, attempt 22) misses accuracy_mismatch_corners.

| corner | untrimmed at code 16 (mV) | untrimmed sigma (mV) | untrimmed range (mV) | trimmed range (mV) | samples out |
|---|---|---|---|---|---|
| ss_m40c_1v08 | 644.9 | 17.0 | 610.0 to 684.7 | 598.37 to 624.66 | 4 |
| ff_85c_1v32 | 569.0 | 17.5 | 531.3 to 608.8 | 573.97 to 601.31 | 8 |

With the core drawn and extracted (`make signoff` on commit 330caa9 and .ci/run on ae3f093, same circuit as attempt 22 but for the Miller capacitor of 58 um, which does not move the DC figures), the same rows read:

| corner | untrimmed at code 16 (mV) | untrimmed sigma (mV) | untrimmed range (mV) | trimmed range (mV) | samples out |
|---|---|---|---|---|---|
| ss_m40c_1v08 | 641.4 | 15.9 | 609.3 to 664.8 | 598.69 to 607.34 | 1 |
| ff_85c_1v32 | 565.5 | 16.0 | 529.5 to 586.8 | 571.75 to 601.34 | 12 |

The layout moved every centre down by about 3.5 mV, which helped ss and hurt ff; the limiting terms are the same.

The trim reaches 558 to 652 mV at code 16. The centres already sit 7 mV (ss)
and 11 mV (ff) from those ends, and trim_centre (575 to 635 mV) stays missed
at ss and ff, as the note on untrimmed VREF leaving the trim window at ss and
ff explains. The
corner rows need both that process spread and a sigma near 6 mV.

The sigma at typical is still three times its goal. What limits it is the
pair's offset gain of about 15, which every core term passes through. M2
alone contributes 9.4 mV for a 1.1 mV threshold sigma. More sink area would
help (twice the area gave about 2 mV less in the screening decks), but it
slows the sink master's node, and the slow-corner wake after the supply ramp
has only 0.4 us left. Sinks of sg13_lv (3.9 mV um of threshold mismatch
against 7.0 for sg13_hv) screened at about 13 mV over the leading devices
against 16.5 for the present sinks, but their current follows the drain
voltage more, and the box drift at ff_85c_1v32 came out above 180 ppm/C for
every size from 2u/16u to 8u/16u in the same screening decks. A larger pair
unit at the same W/L lowered M1's gate-source voltage at ff and 85 C and
turned the drift up there. The gain
itself falls only if R2 I_PTAT rises well above n VT, which needs a lift whose
current does not return through R1 and does not follow I_PTAT into V(b).
