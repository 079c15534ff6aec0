# Operating point of the wake deck falls to zero at ff and 85 C

## Seen

After the core's shift took a copy of I_PTAT, wake_final read 27018 % at
ff_85c_1v32 in the full run of commit 4733d21, although both wakes settled.
The operating point behind the reference value had not converged: Newton,
gmin stepping and source stepping failed, and the transient operating point
that ngspice fell back on gave VREF 2.4 mV, the zero-current state.

## Cause

The hints in benches/nodeset.inc came from the slow corner at -40 C and
1.08 V, where a and b sit at 463 mV, near the top of the OTA's input range.
At ff and 85 C they settle near 380 mV, and Newton started from the slow
corner's level went to the zero-current state. Hints taken from tt_27c_1v20
alone converged at ff_85c_1v32 but failed the same way at ss_m40c_1v08, and
so did the mean of the two.

## Fix

tools/semper/nodeset.py takes the level of the core's loop nodes (a, b, d1,
s, r4 and r5) from the same transient at tt_27c_1v20 and every other node
from the slow corner (`make nodeset`). The operating point of the wake deck
then converges by Newton at tt_27c_1v20, ss_m40c_1v08 and ff_85c_1v32, and
at ss_m40c_1v08 with 1.32 V and ff_85c_1v32 with 1.08 V, with VREF 649.1,
681.9, 640.9, 683.1 and 640.4 mV at code 31 (operating point alone, on the
decks of that full run). Replacing the slow corner's OTA or core nodes by the
typical ones one group at a time showed that a and b alone, or d1, s, r4 and
r5 alone, were enough.
