# Power-down switches leak whatever their length

## Seen

Enabled at ff_85c_1v32, the VREF pull-down leaked 9.4 nA and the switches on
b and d1 3.7 and 3.1 nA (first cut, operating point on the schematic), against
1 nA each. Single sg13_lv nMOS at zero gate-source voltage and 0.6 V of drain,
ff and 85 C, leaked 5.1 nA at 0.5u/0.5u, 2.6 nA at 0.5u/4u and 2.5 nA at
2u/20u, and a stack of two 0.5u/1u devices 2.0 nA. Longer switches also raised
the power-down current from 96 to 181 nA, by gate tunnelling through pd_buf.

The power-down current was 129 nA at ff_85c_1v32. Of that, 18 nA was gate
tunnelling of the trim dummies, whose gates sat on VDD, about 8 nA the vg
pull-down and 8 nA the release logic.

## Cause

The kit's low-threshold device leaks a few nA at ff and 85 C with its gate on
its source, and length barely changes that. Only a negative gate-source voltage
turns it off.

## Fix

The switches on VREF, b and d1 return to pdb instead of VSS. pdb is low in
power-down, so they still discharge their nodes, and at VDD while enabled, so
their gate-source voltage is negative. They leak 8.8e-9, 0.0052 and 0.23 nA at
ff_85c_1v32 (wake bench, leak_*_na, from the switch currents averaged over the
last 5 us). The trim dummies take their gate from pdb (top level), and the vg
pull-downs and the release logic return to pd, which is at VDD in power-down,
so they hold no drain-source voltage there. The power-down current is
96.4 nA at ff_85c_1v32 (`signoff sim -j 2 --samples 0 signoff/semper_bias.toml
wake`, schematic), inside the budget of 100 nA. What remains is mostly the
control cells (about 50 nA), the OTA sink and the translinear cascode.
