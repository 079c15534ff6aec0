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
* Sixteen columns of four stacked 0.84u/2.5u devices, 134 um2 of gate on vg.
* The narrow width is deliberate. The kit's threshold corner has a width term
* that moves a 0.84u channel further than the 10u legs, so the output ratio
* rises by about 4.4 % from the ss to the sf pMOS and 5.4 % from fs to ff.
* That cancels the half nMOS step that the kit's sf and fs corners also
* take, and keeps the untrimmed VREF at ss and sf, and at fs and ff, within
* 4 mV of each other (pMOS share note). The short stacked channels keep the
* ratio's temperature slope small, where single 0.9u/9.45u units added about
* 120 ppm/C of drift.
xmpo1a   om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo1b   om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo1c   om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo1d   out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo2a   om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo2b   om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo2c   om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo2d   out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo3a   om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo3b   om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo3c   om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo3d   out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo4a   om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo4b   om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo4c   om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo4d   out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo5a   om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo5b   om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo5c   om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo5d   out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo6a   om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo6b   om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo6c   om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo6d   out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo7a   om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo7b   om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo7c   om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo7d   out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo8a   om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo8b   om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo8c   om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo8d   out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo9a   om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo9b   om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo9c   om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo9d   out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo10a  om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo10b  om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo10c  om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo10d  out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo11a  om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo11b  om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo11c  om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo11d  out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo12a  om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo12b  om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo12c  om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo12d  out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo13a  om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo13b  om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo13c  om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo13d  out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo14a  om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo14b  om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo14c  om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo14d  out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo15a  om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo15b  om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo15c  om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo15d  out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo16a  om1  vg  VDD  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo16b  om2  vg  om1  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo16c  om3  vg  om2  VDD sg13_lv_pmos w=0.84u l=2.5u
xmpo16d  out  vg  om3  VDD sg13_lv_pmos w=0.84u l=2.5u

* inner nodes held in power-down
* The columns share their three inner nodes. Left floating in power-down,
* they made an operating point of the drift bench at ss_m40c_1v08 fall back
* to a transient. Each keeper conducts only while vg sits near VDD, and its
* source and body bias hold it off once the core runs.
xmkeep1  VDD  vg  om1  VSS sg13_lv_nmos w=0.5u l=2u
xmkeep2  VDD  vg  om2  VSS sg13_lv_nmos w=0.5u l=2u
xmkeep3  VDD  vg  om3  VSS sg13_lv_nmos w=0.5u l=2u

* ------------------------------------------------------------------------------
* Core resistors
* ------------------------------------------------------------------------------
* All rhigh, 2 um wide, so ratios hold over process and temperature. Each
* resistor is one device here and is folded from equal units in the layout.
* R4 = R5 = 1.39 R2 rather than R2: the full correction overshoots, because
* the pair runs at the edge of moderate inversion, and a larger R4 keeps the
* offset across R5 small. R1 and R4 were set together on the drift bench at
* ff with typical and bcs passives, whose slopes lie furthest apart.
xr1    a    d1   VSS rhigh w=2u l=286u             $ R1, about 195 kOhm
xr2    a    s    VSS rhigh w=2u l=793.5u           $ R2, about 550 kOhm
xr3    b    s    VSS rhigh w=2u l=793.5u           $ R3 = R2
xr4    r4   b    VSS rhigh w=2u l=1100u            $ R4, 1.39 R2
xr5    r5   a    VSS rhigh w=2u l=1100u            $ R5 = R4

.ends sb_mirror
