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
* to spare. The output leg (k = 4, 3 uA into R6 near 200 kOhm) counts 6 mV per
* % and is built from a smaller unit, so vg carries 1.2 pF for it instead of
* 8 pF. Its W/L is 6 % under that of the a leg, because the shorter channel
* carries more current per W/L, and that holds VREF at 600 mV at tt and code
* 16. It is not cascoded: at ss, 1.08 V and code 31 only 0.43 V is left across
* it, and its long channel keeps the supply term below the rejection budget.
xmpa   a    vg  VDD VDD sg13_lv_pmos w=10u l=25u     $ leg into a, 250 um2
xmpb   b    vg  VDD VDD sg13_lv_pmos w=10u l=25u     $ leg into b, 250 um2
xmpo1  out  vg  VDD VDD sg13_lv_pmos w=3.77u l=10u   $ output leg, 151 um2 in all
xmpo2  out  vg  VDD VDD sg13_lv_pmos w=3.77u l=10u
xmpo3  out  vg  VDD VDD sg13_lv_pmos w=3.77u l=10u
xmpo4  out  vg  VDD VDD sg13_lv_pmos w=3.77u l=10u

* ------------------------------------------------------------------------------
* Core resistors
* ------------------------------------------------------------------------------
* All rhigh, 2 um wide, so ratios hold over process and temperature. Each
* resistor is one device here and is folded from equal units in the layout.
* R4 = R5 = 2 R2 keeps the offset across R5 small; its correction still
* cancels the bow of the PTAT term.
xr1    a    d1   VSS rhigh w=2u l=243.5u           $ R1, about 170 kOhm
xr2    a    s    VSS rhigh w=2u l=793.5u           $ R2, about 550 kOhm
xr3    b    s    VSS rhigh w=2u l=793.5u           $ R3 = R2
xr4    r4   b    VSS rhigh w=2u l=1587u            $ R4 = 2 R2
xr5    r5   a    VSS rhigh w=2u l=1587u            $ R5 = R4

.ends sb_mirror
