# OTA load capacitance

## Seen

Loads of 4u/40u on the OTA input pair, sized by area and a low gm/I, together with a 24u/16u pair and 10u/25u mirror legs, left the loop bench at 0.6 degrees of phase margin at tt_27c_1v20, -13.6 at ss_m40c_1v08 and 4.5 at ff_85c_1v32 (schematic, code 16). Loads of 8u/20u with source resistors still gave 34 degrees at ss_m40c_1v08, and 4u/10u loads with the same resistors gave 53 degrees.

## Cause

A diode load that counts little of its threshold mismatch at the input has a low gm, so the pole at da and db is its gm over the gate capacitance of the load and its copy. At 8 fF/um2 two 2u/100u loads carry 3 pF, and with 1.6 uS of gm that pole sits near 80 kHz, at the loop's unity-gain frequency. The pole falls with channel length at a fixed inversion level, while the offset falls only with the square root of the area.

## Fix

The loads are small (4u/10u) and each has an rhigh source resistor of about 1 MOhm, which drops about 0.2 V. gm R is 5 to 7, so each load counts about 0.15 of its threshold mismatch at the input while its gate capacitance stays near 0.3 pF. The resistors add their own mismatch, 0.45 mV of VREF each (mismatch_terms at tt_27c_1v20).
