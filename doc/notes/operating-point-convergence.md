# Operating point convergence

## Seen

With R1 to R5 and R6 written as about 200 series unit devices, Newton failed at the operating point. ngspice then fell back silently to a transient operating point, which landed on wrong states. The trim bench rejects that fallback. Some mismatch samples still fail the operating point although they start and settle in transient.

## Cause

The series chains put about 200 resistor devices and their internal nodes into the solve. The core also has a zero-current state, and Newton started from zero stalls in the rhigh and weak-inversion devices.

## Fix

Each resistor is one device in the schematic and is folded from its units in the layout. One nodeset file gives every DC and AC bench the typical operating point of vg, a, b, d1 and the internal nodes. The startup bench does not use the operating point of a mismatch sample. The trim and drift mismatch runs still depend on it and remain open.
