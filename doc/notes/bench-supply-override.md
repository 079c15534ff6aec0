# Benches ran every corner at 1.2 V

## Seen

The wake deck left by `signoff sim` for ss_m40c_1v08 held the corner's
`.param vdd=1.08` and, after it, the deck's own `.param vdd=1.2`. ngspice takes
the last definition, so every deck bench (wake, loop, psrr, startup) ran the
slow and fast corners at 1.2 V. All corner figures of those benches before
this fix are void.

## Cause

The decks set vdd so that they would also run outside sign-off. signoff
supplies the corner's parameters before the deck's body and does not drop a
deck's own copy.

## Fix

No deck sets vdd: each feeds its supply from the corner's {vdd}. The command
benches (trim, drift) already read SIGNOFF_VDD.
