# Fold degeneration offset

## Seen

With source resistors under the pMOS fold devices xmu and xmu2 as well as under the nMOS loads, V(a) - V(b) at the loop bench's operating point read -1.13 mV at tt_27c_1v20, -0.92 mV at ss_m40c_1v08 and -2.26 mV at ff_85c_1v32 (schematic, code 16), against -0.32 mV in the first cut at typical. Every 0.1 mV of it moves VREF by about 1.1 mV.

## Cause

The drop across the pMOS resistor pulled du 0.16 to 0.28 V below o1, whose voltage the undegenerated output devices set. The copy xmla2 then ran with 0.10 V across drain and source at ss and -40 C while its partner xmlb2 had 0.39 V, and the two copies no longer carried the same current.

## Fix

xmu and xmu2 have no source resistors and are 8u/20u, near the current density of the eight output units, so o1 sits 26 to 32 mV above du. The offset now reads -0.13, -0.11 and -0.13 mV at the three corners. xmu and xmu2 count 1.5 mV of VREF each (mismatch_terms at tt_27c_1v20), the largest OTA term after the pair.
