# Power-down current over budget after the resize

## Seen

With PD high the macro draws 107.6 nA at ff_85c_1v32 against the budget of
100 nA (wake bench, idd_pd_na, `signoff sim -j 3 --corner
tt_27c_1v20,ss_m40c_1v08,ff_85c_1v32 signoff/semper_bias.toml wake`,
schematic); before the resize it drew 96.4 nA. The specification's 200 nA is
met.

## Cause

An operating point with PD high at ff_85c_1v32 (exploration deck on the
schematic) splits the leakage: 21 nA through the eight OTA sink units, whose
drain the vg switch holds at VDD with their gate on ground; 10 nA each through
the two fold devices of the OTA (xmla2, xmlb2, 4u/10u); 8.7 nA through the
PTAT copy of M2 and its cascode into pp; and about 50 nA in the control cells.
The resize widened the OTA devices, which accounts for the growth.

## Fix

Every nMOS source and load resistor of the OTA (the sink units, the bias
master, the loads and the folds) now returns to the control buffer's pd
output instead of VSS: pd sits at VSS while enabled and at VDD in power-down,
so those devices see no drain-source voltage and stop leaking. The switch on
the sink gate nb became a pMOS that pulls nb up to pd. With PD high the macro
draws 69.0 nA at ff_85c_1v32 and 3.1 nA at tt_27c_1v20 (wake bench, idd_pd_na,
`signoff sim -j 3 --samples 0 --corner C signoff/semper_bias.toml wake`, one
corner at a time, schematic). The loop and supply rejection at typical held
(loop pm 71.2 deg, psrr 45.9 dB at 10 kHz, same command with loop and psrr).
The PD wake became faster (12.8 us at typical, 17.6 before), because the
OTA's sinks no longer start from a node that the switch held on ground.
