# Loop phase margin

## Seen

With 1 pF of Miller capacitance, the loop bench showed the crossover at 390 kHz with the phase already past -200 degrees. In transient the core relaxed instead of settling.

## Cause

At 390 kHz the loop crosses above the d1 and vg poles, which sit near 300 kHz. Their phase adds to that of the dominant pole before the gain falls below unity.

## Fix

The Miller capacitor is now about 5 pF (cap_cmim, 58 um x 58 um) with an rhigh nulling resistor of about 200 kOhm. The crossover moved to near 75 kHz, and the loop bench at typical reads 70 degrees at 73 kHz.
