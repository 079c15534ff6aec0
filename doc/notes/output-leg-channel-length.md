# Output leg channel length

## Seen

With the a and b legs enlarged to 10u/25u and the output leg left at four 4u/10u units, the loop bench's operating point read VREF = 631.7 mV at tt_27c_1v20 and code 16 instead of 600 mV (schematic).

## Cause

The output leg is built from a smaller unit than the a and b legs, so that its gate capacitance on vg stays small. At 10 um the channel carries about 5 % more current per W/L than at 25 um, and k rises by as much.

## Fix

The output units are 3.77u/10u, 5.7 % under the W/L of the a leg, which holds VREF at 600.1 mV at code 16 at typical. A ratio of two channel lengths can drift with temperature and process. After the resize the drift bench read 475, 184 and 930 ppm/C at tt_27c_1v20, ss_m40c_1v08 and ff_85c_1v32 (after trim, schematic), against 517, 237 and 994 ppm/C in the first cut, so no drift from the ratio shows beside the core's own terms.

The output leg was later rebuilt from narrow stacked units for its behaviour over the MOS corners, which the pMOS share note describes.
