# Curvature overcorrection

## Seen

With R4 = R5 = R2, the drift at typical with an ideal amplifier was 887 ppm/C. The correction term overshot the curvature it was meant to cancel.

## Cause

The condition R4 = R2 (Current-Mode References Based on MOS Subthreshold Operation, section 3) assumes that M2 and the replicas run in weak inversion, where a PTAT-squared bias adds exactly one to the temperature exponent. The pair here runs at the edge of moderate inversion (see the note on the pair), and the logarithmic term it leaves is smaller than the weak-inversion term of the paper. The full-size correction then overcorrects.

## Fix

R4 = R5 is set to about 2.5 R2 (11 long units of 138 um, about 1.04 MOhm). The same sweep with the real OTA then gave a drift near 38 ppm/C at typical. Note that the specification's text names R4 = R5 = R2. The deviation is deliberate and is recorded here and in the design review.
