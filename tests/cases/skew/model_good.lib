* cut-down kit model file
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.13u
.include sg13g2_moslv_parm.lib
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w=w l=l
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.13u
.include sg13g2_moslv_parm.lib
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w=w l=l
.ends sg13_lv_pmos
