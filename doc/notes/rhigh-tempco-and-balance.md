# rhigh tempco and the first-order balance

## Seen

Sweeps of R1 and R2 with an ideal amplifier (exploration decks, not committed) found a first-order temperature balance only near R2/R1 = 0.8 at the operating current. Away from that ratio the sweeps showed no first-order cancellation at this current.

## Cause

rhigh has a tc1 of -2300 ppm/K. R1 therefore falls as the die heats, and the PTAT current nVT ln 8 / R1 rises faster than T. M2 carries that rising current, which raises VGS2 with temperature and cancels most of its CTAT slope. Only a large CTAT share, and so a low R2/R1, restores the balance.

## Fix

The resistors are sized for the balance as found. R1 is 16 units (about 470 kOhm) and R2 = R3 is 13 units (about 400 kOhm), all from the same 2 um wide rhigh unit, so the ratio holds over process and temperature.
