# Lift sinks and the pair's offset gain set the untrimmed sigma

## Seen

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

## Cause

Two effects multiply.

The pair's drains are lifted by Rl times a copy of I_PTAT from an sg13_hv
sink of 8u/4u in weak inversion (gm/I near 23 /V at tt and 27 C). A
threshold step of one sigma (1.24 mV) moves a sink's current by about 3 % and
its lift of about 85 mV by 2.5 mV, and a difference between the lifts of M1
and M2 acts as an offset of the pair.

The pair's offset reaches VREF with a gain near 15, against 5.6 in the
plan. In a transient deck built from the drift bench's netlist at
tt_27c_1v20 and code 16, 1 mV in series with the OTA's a input moved V(a) -
V(b) by 1.13 mV and VREF by 17.1 mV. The offset unbalances R2 and R3 by
(V(a) - V(b)) / R2, 2.8 nA, which is 2.4 % of I_PTAT (117 nA), because R2
I_PTAT is only about 47 mV. The pair's currents then part by 3 %, V(a) -
V(d1) moved 1.99 mV, and the lift currents and V(b) follow I_PTAT. Because
each lift current also returns through R1, R1 carries twice I_PTAT, which
halves I_PTAT for a given pair voltage and doubles this effect.

## Fix

Open. Area cannot buy it back: the sinks were already halved from 16u/4u to
8u/4u for the slow-corner wake (attempt 18), and by the steps above a fourfold
area would halve their 27.0 mV and still leave about 19 mV in all. Sinks of
2u/16u (gm/I near 7 /V) left xml1 with 0.19 V of drain-source against 0.22 V
of saturation at ff_85c_1v32 and VREF rose to 621 mV at 85 C (same deck), so
strong inversion does not fit the headroom at g1. The sigma needs a drain lift
whose error does not follow a current of its own for each device, and a core
in which R2 I_PTAT is well above n VT.
