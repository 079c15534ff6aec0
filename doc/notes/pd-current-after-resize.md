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

The OTA's nMOS sources and load resistors (the sink units, the bias master,
the loads and the folds) return to the control buffer's pd output instead of
VSS. pd sits at VSS while enabled and at VDD in power-down, so those devices
see no drain-source voltage there and stop leaking. The sink gate nb stays
pulled to VSS, which leaves the sinks at a gate-source voltage of -VDD.

Two side effects had to be mended. With every load on pd, the OTA's tail and
the pair's drains floated between off devices in power-down, and the
operating point at ss_m40c_1v08 and 27 C did not converge (the drift bench's
trim search fell back to a transient operating point), so the tail is now
pulled low into pdb in power-down and a switch holds the fold master du at
VDD, as one already held o1. Pulling the tail up instead drew 40 nA of gate
tunnelling through the pair. A pull-up of nb to pd turned the sinks on hard
at the PD edge and stretched the wake after PD to 21 to 24 us, so nb went
back to VSS.

With PD high the macro now draws 79.1 nA at ff_85c_1v32 and 3.7 nA at
tt_27c_1v20 (wake bench, idd_pd_na, `signoff sim -j 3 --samples 0 --corner
tt_27c_1v20,ss_m40c_1v08,ff_85c_1v32 signoff/semper_bias.toml wake`,
schematic, with the pair of 16u/8u from the pair-well supply rejection note).
