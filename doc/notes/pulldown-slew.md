# vg pull-down sized for the Miller capacitor slams the core

## Seen

With a vg pull-down of 3 to 4 uA, sized as (Cc + C_vg) x 0.7 V / 3 us, vg fell
from VDD to 0.40 V in 0.6 us at tt_27c_1v20, the mirror legs reached 3.4 uA
against their settled 0.76 uA, and once released the OTA drove vg back to VDD
and the core died; every wake relaxed with a period of 5 to 7 us (exploration
decks on the schematic, code 31). With the first cut's 0.4 uA leg the slew
from VDD to the operating point at ss_m40c_1v08 took 2.5 us, not the 17 us
that the capacitor sum predicts.

## Cause

While vg first falls the OTA has no bias, its first stage lets o1 follow vg,
and the Miller capacitor is not charged: vg is loaded by the mirror gates
alone, about 2 pF. A pull-down of several uA then slews at more than 1 V/us,
far faster than a sense running at tens of nA can release it. Only in the
final approach, once the mirror biases the OTA, does the Miller capacitor
load vg, and there the weak pull-down sets the pace.

## Fix

The supply-driven pull-down leg (xmik, xmkd, xmkp) sinks 0.2 to 0.6 uA, and a
second sink (xmkl) copies the leaker master current I1, 0.12 to 0.38 uA, which
rises about two times from -40 to 85 C where the final approach is slowest.
The wake holds 20 us at the locked corners, but at 85 C and 1.08 V the
crossings with slow or weak devices still take 25 to 33 us (see
doc/crossings.md and the hot low-supply note).
