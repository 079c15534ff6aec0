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
* Fourteen columns of three stacked 0.86u/3u devices, 108 um2 of gate on vg.
* The narrow width is deliberate. The kit's threshold corner has a width term
* that moves a 0.86u channel further than the 10u legs, so the output ratio
* rises by 4.3 % from the ss to the sf pMOS and by 5.3 % from fs to ff. That
* cancels the half nMOS step that the kit's sf and fs corners also take, and
* keeps the untrimmed VREF at ss and sf, and at fs and ff, within 4 mV of
* each other (pMOS share note). Four 3.77u/10u units moved the ratio by only
* 0.7 and 0.85 %, which left 24.5 and 22.9 mV between those corners.
xmpo1a   o1a   vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo1b   o1b   vg   o1a   VDD sg13_lv_pmos w=0.86u l=3u
xmpo1c   out   vg   o1b   VDD sg13_lv_pmos w=0.86u l=3u
xmpo2a   o2a   vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo2b   o2b   vg   o2a   VDD sg13_lv_pmos w=0.86u l=3u
xmpo2c   out   vg   o2b   VDD sg13_lv_pmos w=0.86u l=3u
xmpo3a   o3a   vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo3b   o3b   vg   o3a   VDD sg13_lv_pmos w=0.86u l=3u
xmpo3c   out   vg   o3b   VDD sg13_lv_pmos w=0.86u l=3u
xmpo4a   o4a   vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo4b   o4b   vg   o4a   VDD sg13_lv_pmos w=0.86u l=3u
xmpo4c   out   vg   o4b   VDD sg13_lv_pmos w=0.86u l=3u
xmpo5a   o5a   vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo5b   o5b   vg   o5a   VDD sg13_lv_pmos w=0.86u l=3u
xmpo5c   out   vg   o5b   VDD sg13_lv_pmos w=0.86u l=3u
xmpo6a   o6a   vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo6b   o6b   vg   o6a   VDD sg13_lv_pmos w=0.86u l=3u
xmpo6c   out   vg   o6b   VDD sg13_lv_pmos w=0.86u l=3u
xmpo7a   o7a   vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo7b   o7b   vg   o7a   VDD sg13_lv_pmos w=0.86u l=3u
xmpo7c   out   vg   o7b   VDD sg13_lv_pmos w=0.86u l=3u
xmpo8a   o8a   vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo8b   o8b   vg   o8a   VDD sg13_lv_pmos w=0.86u l=3u
xmpo8c   out   vg   o8b   VDD sg13_lv_pmos w=0.86u l=3u
xmpo9a   o9a   vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo9b   o9b   vg   o9a   VDD sg13_lv_pmos w=0.86u l=3u
xmpo9c   out   vg   o9b   VDD sg13_lv_pmos w=0.86u l=3u
xmpo10a  o10a  vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo10b  o10b  vg   o10a  VDD sg13_lv_pmos w=0.86u l=3u
xmpo10c  out   vg   o10b  VDD sg13_lv_pmos w=0.86u l=3u
xmpo11a  o11a  vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo11b  o11b  vg   o11a  VDD sg13_lv_pmos w=0.86u l=3u
xmpo11c  out   vg   o11b  VDD sg13_lv_pmos w=0.86u l=3u
xmpo12a  o12a  vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo12b  o12b  vg   o12a  VDD sg13_lv_pmos w=0.86u l=3u
xmpo12c  out   vg   o12b  VDD sg13_lv_pmos w=0.86u l=3u
xmpo13a  o13a  vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo13b  o13b  vg   o13a  VDD sg13_lv_pmos w=0.86u l=3u
xmpo13c  out   vg   o13b  VDD sg13_lv_pmos w=0.86u l=3u
xmpo14a  o14a  vg   VDD   VDD sg13_lv_pmos w=0.86u l=3u
xmpo14b  o14b  vg   o14a  VDD sg13_lv_pmos w=0.86u l=3u
xmpo14c  out   vg   o14b  VDD sg13_lv_pmos w=0.86u l=3u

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
