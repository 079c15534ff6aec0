# Power-down switch leakage bends VREF at the hot fast corner

## Seen

On the merged circuit the drift after trim was 158.1 ppm/C at ff_85c_1v32
against 150 (`signoff sim --samples 0 --corner ff_85c_1v32
signoff/semper_bias.toml drift`, schematic). VREF stayed within 2 mV from -40
to 25 C and then rose faster at every step, from 600.2 mV at 25 C to 609.9 mV
at 85 C, each 5 K step about 1.17 times the one before. The same bench gave
112.6 ppm/C at ss_m40c_1v08 and 42.9 ppm/C at tt_27c_1v20.

## Cause

The rise follows the subthreshold leakage of the power-down switches on the
translinear loop's gates (gin, g3, nr) and on the replica drains (r4, r5).
These are sg13_lv nMOS of 0.5u/0.5u returned to VSS with their gate on pd, so
they conduct with zero gate-source voltage. At ff and 85 C each leaks 4 to
5 nA (xsg3 5.3 nA, xsgin 5.2 nA, xsnr 4.3 nA, xsr4 4.4 nA) against about
210 nA in the loop's diodes, ten times their leakage at 27 C. The figures are
the devices' own currents in a wake at ff_85c_1v32 and code 26, transient
deck built from the drift bench's netlist.

Removing the switches one at a time in the same deck gave VREF at 85 C:

| switch removed | VREF at 85 C (mV) |
|---|---|
| none | 609.88 |
| xsgin | 608.08 |
| xsnr | 611.65 |
| xsr4 | 612.66 |
| xsr5 | 606.30 |
| xsr4 and xsr5 | 609.11 |
| xsg3 | 605.65 |
| xsgin, xsg3 and xsnr | 605.67 |

The leaks out of gin and nr enter the product I_in I_3 / (I_F I_4) with
opposite signs and cancel, and so do those out of r4 and r5. The leak out of
g3 has no partner. It starves M3, and because the x sink still draws one
I_PTAT, the current that M3 no longer carries is taken through the follower
as well. I4, and with it the correction current, then falls at ff and 85 C.
With all five switches removed the drift at ff_85c_1v32 was 92.3 ppm/C.

## Fix

An off sg13_lv nMOS of 1u/0.5u (xlnx, gate and source on VSS) is placed on
the x sink master nx, so the x sink loses a matching leak and the follower no
longer takes M3's loss. It is twice the switch width because g3's leak enters
the product twice and nx sits at 0.40 V against 0.66 V at g3, where the
switch's drain-induced leakage is larger. At ff and 85 C it leaks 7.4 nA
against 5.3 nA in xsg3.

The drift bench then gave 116.2 ppm/C at ff_85c_1v32, 115.4 ppm/C at
ss_m40c_1v08 and 50.1 ppm/C at tt_27c_1v20, with vref_range 6.73, 4.96 and
2.07 mV (`signoff sim --samples 0 --corner C signoff/semper_bias.toml drift`,
one corner at a time, schematic).

The device stays correct if the switches later return to pdb, as those on b
and d1 do (switch-leakage note). In the transient deck above, with the five
switches removed and xlnx kept, the drift at ff_85c_1v32 was 48.6 ppm/C.
