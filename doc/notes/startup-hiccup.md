# Start-up hiccup

## Seen

The wake transient showed a relaxation cycle of about 10 us. The core rose, the injector released, the core fell back to near zero and the injector fired again. With 1.5 uA of tail injection the loop also rang during start-up.

## Cause

The inverter and NAND that square the release removed the vg pull-down faster than the loop could follow, so the core was left below the point from which it climbs on its own. The large tail injection raised the OTA transconductance, and with it the crossover of the loop, while the injector was on.

## Fix

A weak NAND pull-up fades the injectors out. It was 0.15u/40u, then 0.15u/15u; with the release on M2's current a fade of about 1 us still let the OTA lift vg past its operating point at ss_m40c_1v08, the core fell into the flat state and the injector fired again, so it is now 0.15u/60u, a fade of about 3 us (exploration deck on the schematic). The tail injection is cut to about 60 nA. The extra pull-down that copies the leaker master (xmkl) is cut at once on senb, because it is small against the faded leg.
