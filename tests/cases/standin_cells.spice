* ==============================================================================
* standin_cells.spice  Leaf cells of the semper_bias stand-in
* ==============================================================================

* ------------------------------------------------------------------------------
* Binary rhigh segments
* ------------------------------------------------------------------------------
.subckt standin_seg0 top bottom VSS
xunit   top   bottom  VSS  rhigh  w=1u  l=2u
.ends standin_seg0

.subckt standin_seg1 top bottom VSS
xupper  top   mid     VSS  standin_seg0
xlower  mid   bottom  VSS  standin_seg0
.ends standin_seg1

.subckt standin_seg2 top bottom VSS
xupper  top   mid     VSS  standin_seg1
xlower  mid   bottom  VSS  standin_seg1
.ends standin_seg2

.subckt standin_seg3 top bottom VSS
xupper  top   mid     VSS  standin_seg2
xlower  mid   bottom  VSS  standin_seg2
.ends standin_seg3

.subckt standin_seg4 top bottom VSS
xupper  top   mid     VSS  standin_seg3
xlower  mid   bottom  VSS  standin_seg3
.ends standin_seg4

* ------------------------------------------------------------------------------
* Divider with shunted trim segments
* ------------------------------------------------------------------------------
* The top arm is rppd and the bottom arm rhigh, so their temperature
* coefficients differ and VREF drifts by roughly -1200 ppm/K.
.subckt standin_ladder VDD VSS PD vg VREF shunt4 shunt3 shunt2 shunt1 shunt0
xfeed   VDD   vg      VSS  standin_seg0
xtop    vg    VREF    VSS  rppd  w=1u  l=655u
xbase4  VREF  nb1     VSS  standin_seg4
xbase3  nb1   nb2     VSS  standin_seg4
xbase1  nb2   n4      VSS  standin_seg1

xseg4   n4    n3      VSS  standin_seg4
xseg3   n3    n2      VSS  standin_seg3
xseg2   n2    n1      VSS  standin_seg2
xseg1   n1    n0      VSS  standin_seg1
xseg0   n0    VSS     VSS  standin_seg0

xshunt4 n4    shunt4  n3   VSS  sg13_lv_nmos  w=10u  l=0.13u
xshunt3 n3    shunt3  n2   VSS  sg13_lv_nmos  w=10u  l=0.13u
xshunt2 n2    shunt2  n1   VSS  sg13_lv_nmos  w=10u  l=0.13u
xshunt1 n1    shunt1  n0   VSS  sg13_lv_nmos  w=10u  l=0.13u
xshunt0 n0    shunt0  VSS  VSS  sg13_lv_nmos  w=10u  l=0.13u

xpull   VREF  PD      VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u
.ends standin_ladder
