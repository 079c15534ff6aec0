* ==============================================================================
* sb_mirror.sp  pMOS mirror legs and core resistors
* ==============================================================================
.subckt sb_mirror VDD VSS vg a b d1 r4 r5 out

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
* One rhigh unit (2u x 46u, about 31 kOhm) in R1 to R3, so ratios hold over
* process and temperature. R4 and R5 use units three times as long.
.param wr  = 2u
.param lr  = 46u
.param lr4 = 138u
xr1a   a    r1a  VSS rhigh w={wr} l={lr}          $ R1, 16 units
xr1b   r1a  r1b  VSS rhigh w={wr} l={lr}
xr1c   r1b  r1c  VSS rhigh w={wr} l={lr}
xr1d   r1c  r1d  VSS rhigh w={wr} l={lr}
xr1e   r1d  r1e  VSS rhigh w={wr} l={lr}
xr1f   r1e  r1f  VSS rhigh w={wr} l={lr}
xr1g   r1f  r1g  VSS rhigh w={wr} l={lr}
xr1h   r1g  r1h  VSS rhigh w={wr} l={lr}
xr1i   r1h  r1i  VSS rhigh w={wr} l={lr}
xr1j   r1i  r1j  VSS rhigh w={wr} l={lr}
xr1k   r1j  r1k  VSS rhigh w={wr} l={lr}
xr1l   r1k  r1l  VSS rhigh w={wr} l={lr}
xr1m   r1l  r1m  VSS rhigh w={wr} l={lr}
xr1n   r1m  r1n  VSS rhigh w={wr} l={lr}
xr1o   r1n  r1o  VSS rhigh w={wr} l={lr}
xr1p   r1o  d1   VSS rhigh w={wr} l={lr}

xr2a   a    r2a  VSS rhigh w={wr} l={lr}          $ R2, 13 units
xr2b   r2a  r2b  VSS rhigh w={wr} l={lr}
xr2c   r2b  r2c  VSS rhigh w={wr} l={lr}
xr2d   r2c  r2d  VSS rhigh w={wr} l={lr}
xr2e   r2d  r2e  VSS rhigh w={wr} l={lr}
xr2f   r2e  r2f  VSS rhigh w={wr} l={lr}
xr2g   r2f  r2g  VSS rhigh w={wr} l={lr}
xr2h   r2g  r2h  VSS rhigh w={wr} l={lr}
xr2i   r2h  r2i  VSS rhigh w={wr} l={lr}
xr2j   r2i  r2j  VSS rhigh w={wr} l={lr}
xr2k   r2j  r2k  VSS rhigh w={wr} l={lr}
xr2l   r2k  r2l  VSS rhigh w={wr} l={lr}
xr2m   r2l  VSS  VSS rhigh w={wr} l={lr}

xr3a   b    r3a  VSS rhigh w={wr} l={lr}          $ R3 = R2
xr3b   r3a  r3b  VSS rhigh w={wr} l={lr}
xr3c   r3b  r3c  VSS rhigh w={wr} l={lr}
xr3d   r3c  r3d  VSS rhigh w={wr} l={lr}
xr3e   r3d  r3e  VSS rhigh w={wr} l={lr}
xr3f   r3e  r3f  VSS rhigh w={wr} l={lr}
xr3g   r3f  r3g  VSS rhigh w={wr} l={lr}
xr3h   r3g  r3h  VSS rhigh w={wr} l={lr}
xr3i   r3h  r3i  VSS rhigh w={wr} l={lr}
xr3j   r3i  r3j  VSS rhigh w={wr} l={lr}
xr3k   r3j  r3k  VSS rhigh w={wr} l={lr}
xr3l   r3k  r3l  VSS rhigh w={wr} l={lr}
xr3m   r3l  VSS  VSS rhigh w={wr} l={lr}

xr4a   r4   r4a  VSS rhigh w={wr} l={lr4}         $ R4 into b, 11 long units
xr4b   r4a  r4b  VSS rhigh w={wr} l={lr4}
xr4c   r4b  r4c  VSS rhigh w={wr} l={lr4}
xr4d   r4c  r4d  VSS rhigh w={wr} l={lr4}
xr4e   r4d  r4e  VSS rhigh w={wr} l={lr4}
xr4f   r4e  r4f  VSS rhigh w={wr} l={lr4}
xr4g   r4f  r4g  VSS rhigh w={wr} l={lr4}
xr4h   r4g  r4h  VSS rhigh w={wr} l={lr4}
xr4i   r4h  r4i  VSS rhigh w={wr} l={lr4}
xr4j   r4i  r4j  VSS rhigh w={wr} l={lr4}
xr4k   r4j  b    VSS rhigh w={wr} l={lr4}

xr5a   r5   r5a  VSS rhigh w={wr} l={lr4}         $ R5 into a, 11 long units
xr5b   r5a  r5b  VSS rhigh w={wr} l={lr4}
xr5c   r5b  r5c  VSS rhigh w={wr} l={lr4}
xr5d   r5c  r5d  VSS rhigh w={wr} l={lr4}
xr5e   r5d  r5e  VSS rhigh w={wr} l={lr4}
xr5f   r5e  r5f  VSS rhigh w={wr} l={lr4}
xr5g   r5f  r5g  VSS rhigh w={wr} l={lr4}
xr5h   r5g  r5h  VSS rhigh w={wr} l={lr4}
xr5i   r5h  r5i  VSS rhigh w={wr} l={lr4}
xr5j   r5i  r5j  VSS rhigh w={wr} l={lr4}
xr5k   r5j  a    VSS rhigh w={wr} l={lr4}

.ends sb_mirror
