# rhigh mismatch mean

## Seen

A 100-seed mismatch run of the trim block shifted R6 up by 0.73 % on average against the run without mismatch.

## Cause

In the PDK's rhigh mismatch model the random factor has a mean of one sigma instead of zero. Every resistor is shifted up on average, by an amount that depends on its area. Resistors of different area therefore pick up a systematic ratio error in mismatch runs.

## Fix

No circuit change is made, because the shift comes from the model. A mean shift in a mismatch run is checked against this offset before it is read as a design error, in particular for R6 against R1 and R2, which differ in area.
