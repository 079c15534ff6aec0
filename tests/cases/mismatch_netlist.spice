* two levels of cells with kit devices and a logic cell
.subckt leaf a b VSS
xm1   a  a  VSS VSS sg13_lv_nmos w=2u l=10u   $ diode
XR1   a  b  VSS rhigh w={wu} l={4*lu} b=0     ; resistor with expressions
+ m=1
.ends leaf

.subckt pairs VDD a b VSS
xmp   a  b  VDD VDD sg13_lv_pmos w=4u
+ l=10u
xleaf a  b  VSS leaf
xinv  a  b  VDD VSS sg13g2_inv_1
.ends pairs

.subckt top VDD VSS a b
xone  VDD a b VSS pairs
xtwo  b  a  VSS leaf
.ends top
