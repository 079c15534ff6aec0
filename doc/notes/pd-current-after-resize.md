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

Open and listed in signoff/pending. The switches can only bring a gate to
ground, where the kit's low-threshold nMOS still leaks, so the remaining
levers are a series switch in the OTA sink and fold legs or shorter widths
there.
