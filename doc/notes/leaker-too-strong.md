# Leaker too strong

## Seen

The injector never released after wake, and the macro drew 22 uA. The first leaker stack drew 0.24 uA against a sense copy of about 0.1 uA.

## Cause

Narrow sg13_lv devices (0.2 um) conduct about three times what their W/L predicts. The leaker was sized by W/L, so the sense current could never overcome it.

## Fix

The leaker was made a stack of three 0.2u/120u devices (xmlk1 to xmlk3), which drew about 80 nA. That stack stayed above the sense at ss and -40 C and was replaced by a leaker that copies its own resistor leg (see the cold start-up note), and later by the peaking leaker against a copy of M2 that the start-up uses now. The release point is tracked in the design review under finding R3.
