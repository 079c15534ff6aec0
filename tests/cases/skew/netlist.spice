.subckt sb_mirror VDD VSS vg a b
xmpa   a    vg  VDD VDD sg13_lv_pmos w=10u l=25u
xmpb   b    vg  VDD VDD sg13_lv_pmos w=10u l=25u
xr1    a    VSS VSS rhigh w=2u l=404u
.ends sb_mirror

.subckt sg13g2_inv_1 A Y VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends sg13g2_inv_1
