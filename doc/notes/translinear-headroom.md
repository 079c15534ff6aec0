# Translinear headroom

## Seen

With M2 itself as the input of the up-down translinear loop, the operating point put the follower's source x below the four thermal voltages that its sinks need. Below that voltage the sinks leave saturation and no longer set the follower current.

## Cause

The source x sits below the gate of the input device by the gate-source voltage of the follower. With M2 as the input, that drop took x under the 4 VT that the sinks xmnx and xmnrc need to stay saturated, and M2 could not be resized for the loop without moving the core.

## Fix

The loop now has its own input diode (xmin, 32u/4u) fed by a copy of I_PTAT, and the follower xmf runs 40 times sparser than that diode, so x sits higher. The first follower had a 1 um channel, which leaked supply ripple into the correction current through drain-induced barrier lowering. All loop devices now use 4 um channels (see the note on supply rejection of the translinear loop).
