# Start-up hiccup

## Seen

The wake transient showed a relaxation cycle of about 10 us. The core rose, the injector released, the core fell back to near zero and the injector fired again. With 1.5 uA of tail injection the loop also rang during start-up.

## Cause

The inverter and NAND that square the release removed the vg pull-down faster than the loop could follow, so the core was left below the point from which it climbs on its own. The large tail injection raised the OTA transconductance, and with it the crossover of the loop, while the injector was on.

## Fix

A weak NAND pull-up (xmi2p, first 0.15u/40u, now 0.15u/15u) fades the injectors out over a few us. The tail injection is cut to about 60 nA.
