# Loop phase margin

## Seen

With 1 pF of Miller capacitance, the loop bench showed the crossover at 390 kHz with the phase already past -200 degrees. In transient the core relaxed instead of settling.

## Cause

At 390 kHz the loop crosses above the d1 and vg poles, which sit near 300 kHz. Their phase adds to that of the dominant pole before the gain falls below unity.

## Fix

The Miller capacitor is now about 5 pF (cap_cmim, 58 um x 58 um) with an rhigh nulling resistor of about 200 kOhm. The full schematic run of signoff/semper_bias.toml then read 70.1 degrees of phase margin with the crossover at 75 kHz at tt_27c_1v20.
