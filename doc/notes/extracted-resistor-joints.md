# Extracted core, resistor joints

## Seen

The first full run of signoff/semper_bias.toml on the extracted core was stopped after 18 minutes, still in the drift bench, at 5 to 7 minutes a mismatch sample. A single 35 us transient of the drift deck at tt_27c_1v20 took 11.2 s with the extracted core, 4.8 s with the same netlist stripped of its wiring capacitors and 5.0 s with the schematic. Kept apart, the 257 capacitors between named nets cost 5.5 s and the 760 that touch a resistor's inner joints 11.5 s.

## Cause

The first layout drew each rhigh as straight segments joined end to end in Metal1 (688 um as 16 segments of 43 um). The extraction gives every joint its own node, about 100 in all, each with a few tenths of a femtofarad to its neighbours behind hundreds of kilohms. Those fast, tiny nodes set ngspice's time step.

## Fix

Each resistor is now one rhigh PCell bent into an even number of segments, so that both heads lie on one side and the extraction gives one device with no inner node. The schematic gives the same PCell parameters: the kit's model takes leff = (b + 1) l + b (2 weff / 1.85 + ps), so 16 segments of 41.86 um with 15 bends keep the 688 um of the lift (42.32 um x 6 for 260 um, 40.65 um x 6 for 250 um, 27.025 um x 4 at 2 um width for 115 um). LVS matches l, w and b. The same transient now takes as long as the schematic's, and the wake bench at ss_m40c_1v08 ran in 11 s against 41 s.
