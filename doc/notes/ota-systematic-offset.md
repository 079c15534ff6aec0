# OTA systematic offset

## Seen

At the operating point, o1 sat 60 mV above du. That amounted to 0.8 mV of input offset at the OTA and added about 95 ppm/C of drift to VREF.

## Cause

The fold copies the a side exactly only when o1 sits at the voltage of du. The loop sets o1 to whatever gate voltage the output pMOS needs for its current, and that device ran at a different current density from the load master xmu. The difference appeared as a systematic input offset that moved with temperature.

## Fix

The output device is built as four units of the load master (xmoa to xmod, each 8u/10u like xmu). o1 now sits at the voltage of du and the fold copies without offset.
