* ==============================================================================
* sb_mirror.sp  pMOS mirror legs and core resistors
* ==============================================================================
.subckt sb_mirror VDD VSS vg a b d1 r4 r5 out s

* ------------------------------------------------------------------------------
* Mirror legs
* ------------------------------------------------------------------------------
* A one-sigma current step of the a leg moves VREF by 18 mV per %, of the b
* leg by 12 mV per % (mismatch_terms at tt_27c_1v20, code 16), so both legs
* get area at gm/I near 9 /V: a lower gm/I would need more drop across the
* OTA tail, which shares vg, and V(a) at ss, -40 C and 1.08 V has only 0.13 V
* to spare. The output leg (k = 4, 3 uA into R6 near 200 kOhm) counts 6 mV
* per % and is not cascoded: at ss, 1.08 V and code 31 only 0.43 V is left
* across it.
xmpa   a    vg  VDD VDD sg13_lv_pmos w=10u l=25u     $ leg into a, 250 um2
xmpb   b    vg  VDD VDD sg13_lv_pmos w=10u l=25u     $ leg into b, 250 um2

* output leg
* Fourteen 0.9u/9.45u units, 119 um2 of gate on vg. The narrow width is
* deliberate. The kit's threshold corner has a width term that moves a 0.9u
* channel further than the 10u legs, so the output ratio rises by 4.3 % from
* the ss to the sf pMOS and by 5.2 % from fs to ff. That cancels the half
* nMOS step that the kit's sf and fs corners also take, and keeps the
* untrimmed VREF at ss and sf, and at fs and ff, within 4 mV of each other
* (pMOS share note). Four 3.77u/10u units moved the ratio by only 0.7 and
* 0.85 %, which left 24.5 and 22.9 mV between those corners. Stacked units
* left their inner nodes floating in power-down, and the drift bench's
* operating point at ss and -40 C then fell back to a transient.
xmpo1    out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo2    out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo3    out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo4    out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo5    out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo6    out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo7    out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo8    out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo9    out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo10   out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo11   out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo12   out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo13   out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u
xmpo14   out  vg  VDD VDD sg13_lv_pmos w=0.9u l=9.45u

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
