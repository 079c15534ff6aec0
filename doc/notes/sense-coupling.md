# Coupling into the sense node

## Seen

In the wake from PD, the sense node rose to 0.86 V after the PD edge, and injection was delayed by about 12 us.

## Cause

The leaker gates, 144 um2 of gate area, were driven by pdb. The pdb edge coupled through that gate area straight into the sense node and lifted it past the inverter threshold, which held the injector off until the node drained.

## Fix

The leaker gates were tied to VDD, and a small switch on pdb cut the stack at its bottom. In the leaker that replaced that stack (see the cold start-up note), the gates hang from their own master xmlg, whose leg is cut by pd at the top (xslb), and xmlks is now the hysteresis switch. The sense node is held low in power-down (xssen), so injection starts at the PD edge.
