# Coupling into the sense node

## Seen

In the wake from PD, the sense node rose to 0.86 V after the PD edge, and injection was delayed by about 12 us.

## Cause

The leaker gates, 144 um2 of gate area, were driven by pdb. The pdb edge coupled through that gate area straight into the sense node and lifted it past the inverter threshold, which held the injector off until the node drained.

## Fix

The leaker gates are tied to VDD, and a small switch on pdb (xmlks, 0.5u/0.5u) cuts the stack at its bottom. The sense node is held low in power-down (xssen), so injection starts at the PD edge.
