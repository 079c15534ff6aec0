# Operating point of the wake deck fails at 1.32 V

## Seen

At tt_27c_1v20 with the supply at 1.32 V wake_final read 299 %, although both
transients settled at 651.9 mV (`signoff sim --corner tt_27c_1v20
signoff/semper_bias.toml wake`, schematic). The operating point behind the
reference value had not converged: Newton, gmin stepping and source stepping
failed, and the transient operating point that ngspice fell back on gave VREF
163 mV with vg below ground.

## Cause

The hints in benches/nodeset.inc came from the slow corner at 1.08 V, where
every node above 0.42 VDD was written as its drop below VDD. Nodes a and b sit
at 0.45 VDD there, so they were written as drops and were hinted at 0.72 V at
1.32 V, above the OTA's input range. The same deck converged when the hints
came from its own corner.

## Fix

tools/semper/nodeset.py now reads the slow corner at both 1.08 and 1.32 V and
writes a node as a drop below VDD only where it moves by more than half the
supply step, so a, b, d1 and the OTA tail hang from ground and the mirror
gate from VDD. With the regenerated hints wake_final is 2.6e-4 % at
tt_27c_1v20 and 1.32 V, 5.8e-4 % at ss_m40c_1v08 and 1.32 V and 2.1e-4 % at
ff_85c_1v32 and 1.08 V (`signoff sim -j 3 --corner
tt_27c_1v20,ss_m40c_1v08,ff_85c_1v32 signoff/semper_bias.toml wake`,
schematic).
