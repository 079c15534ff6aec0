# Operating point convergence

## Seen

With R1 to R5 and R6 written as about 200 series unit devices, Newton failed at
the operating point. ngspice then fell back silently to a transient operating
point, which landed on wrong states. The trim bench rejects that fallback.

Later, with one device a resistor, the operating point still failed at
ss_m40c_1v08 in the wake, loop and psrr decks, although their hints held the
typical values of 25 main nodes. The transient fallback then ends with VDD at
zero (the supply's PWL starts at zero), so the wake deck's DC value read 13 mV
and the psrr bench read 4.8 dB at 10 kHz.

## Cause

The core also has a zero-current state, and Newton started from zero stalls
in the rhigh and weak-inversion devices. At the slow corner and -40 C the
start-up's leaker leg, NAND and hysteresis switch sit far from zero and from
their typical values; hints for the main nodes alone, even at the slow corner's
own values, did not converge. Hints for every node of the macro did.

## Fix

Each resistor is one device in the schematic and is folded from its units in
the layout. benches/nodeset.inc is generated (`make nodeset`) from every node
of the macro at the end of a settled, enabled transient at ss_m40c_1v08, with
the nodes in the upper part of the rail given as their drop below VDD. From
those hints the operating point converges at all three locked corners in the
wake, loop and psrr decks. The loop deck wraps the opened macro so that its
nodes carry the same names. The startup bench does not use the operating point
of a mismatch sample; the trim and drift mismatch runs still depend on it.
