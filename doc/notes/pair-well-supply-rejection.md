# Pair well and supply rejection

## Seen

Tying the wells of the OTA input pair to the tail raised the phase margin by about 3 degrees, but the psrr bench then read 34.9 dB at 10 kHz at tt_27c_1v20 instead of 40.6 dB with the wells on VDD (schematic, code 16), against a budget of 36 dB.

## Cause

With the wells on the tail, the well-to-substrate capacitance of the two 256 um2 devices loads the tail node, which the supply reaches through the tail source. The path was not traced further.

## Fix

The pair's wells stay on VDD.
