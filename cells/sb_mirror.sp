* ==============================================================================
* sb_mirror.sp  pMOS mirror legs and core resistors
* ==============================================================================
.subckt sb_mirror VDD VSS vg a b d1 r4 r5 out s

* ------------------------------------------------------------------------------
* Mirror legs
* ------------------------------------------------------------------------------
* Unit 4u/10u at about 0.2 V overdrive, 40 um2 for 0.2 % between the a and b
* legs. The output leg is four units (k = 4, 3 uA into R6 near 200 kOhm) and
* is not cascoded: at ss, 1.08 V and code 31 only 0.43 V is left across it,
* and its long channel keeps the supply term below the rejection budget.
xmpa   a    vg  VDD VDD sg13_lv_pmos w=4u l=10u   $ leg into a
xmpb   b    vg  VDD VDD sg13_lv_pmos w=4u l=10u   $ leg into b
xmpo1  out  vg  VDD VDD sg13_lv_pmos w=4u l=10u   $ output leg, k = 4
xmpo2  out  vg  VDD VDD sg13_lv_pmos w=4u l=10u
xmpo3  out  vg  VDD VDD sg13_lv_pmos w=4u l=10u
xmpo4  out  vg  VDD VDD sg13_lv_pmos w=4u l=10u

* ------------------------------------------------------------------------------
* Core resistors
* ------------------------------------------------------------------------------
* All rhigh, 2 um wide, so ratios hold over process and temperature. Lengths
* are whole multiples of one 46 um unit (about 31 kOhm), R4 and R5 of a 138 um
* unit. Each resistor is one device here and is folded from those units in the
* layout.
xr1    a    d1   VSS rhigh w=2u l=404u            $ R1, 9 units, 270 kOhm
xr2    a    s    VSS rhigh w=2u l=688u            $ R2, 13 units, 400 kOhm
xr3    b    s    VSS rhigh w=2u l=688u            $ R3 = R2
xr4    r4   b    VSS rhigh w=2u l=688u           $ R4, 11 long units, 1.04 MOhm
xr5    r5   a    VSS rhigh w=2u l=688u           $ R5 = R4

.ends sb_mirror
