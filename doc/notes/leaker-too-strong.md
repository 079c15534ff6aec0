# Leaker too strong

## Seen

The injector never released after wake, and the macro drew 22 uA. The first leaker stack drew 0.24 uA against a sense copy of about 0.1 uA.

## Cause

Narrow sg13_lv devices (0.2 um) conduct about three times what their W/L predicts. The leaker was sized by W/L, so the sense current could never overcome it.

## Fix

The leaker is now a stack of three 0.2u/120u devices (xmlk1 to xmlk3), which draws about 80 nA. The release point it sets is tracked in the design review under finding R3.
