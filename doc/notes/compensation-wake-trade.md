# Compensation and wake

## Seen

Two compensations of the resized OTA each failed one row, against the one kept (schematic, code 16, OTA loads 4u/10u on 1 MOhm):

| Cc, Rz (cmim side, rhigh length) | other sizes | phase margin tt / ss / ff (deg) | wake after supply ramp at ss_m40c_1v08 (us) |
|---|---|---|---|
| 64 um, 180 um | xmu, xmu2 4u/10u on 0.5 to 1 MOhm | 67 / 65 / 64 | 26.0 |
| 61 um, 175 um | xmu, xmu2 16u/40u, a and b legs 12u/30u, pair 20u/20u | 67 / 59 / 68 | 49.7, and the wake at tt and ff never settled |
| 61 um, 175 um | xmu, xmu2 8u/20u, a and b legs 10u/25u, pair 16u/16u (kept) | 66 / 60 / 65 | 23.9 |

With Cc of 58 um and Rz of 150 um the phase margin at ss_m40c_1v08 was 51 degrees, too close to the limit.

## Cause

The pair, the mirror legs and the loads put 1.3 pF more on each of a and b and 3.3 pF more on vg than the first cut, so the non-dominant poles fell to 150 to 300 kHz. A larger Cc buys phase but lowers the unity-gain frequency, and after the injector releases, VREF settles at the loop's closed-loop time constant (about 3 us at 50 kHz). Large fold devices slow the du node, which carries only the a half of the signal, so the loop gain has a pole-zero pair near 80 kHz and a slow tail.

## Fix

Cc is 61 um square (about 5.6 pF) with Rz of 175 um (about 235 kOhm), xmu and xmu2 are 8u/20u, and the output stage sinks about 1 uA through eight units. The loop bench reads 66.1, 60.2 and 65.2 degrees at 56, 89 and 51 kHz, and the wake bench settles in 22.1, 23.9 and 22.1 us after the supply ramp at tt_27c_1v20, ss_m40c_1v08 and ff_85c_1v32.
