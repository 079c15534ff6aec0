* ==============================================================================
* wake.sp  Whole-circuit wake from a supply ramp and from PD
* ==============================================================================
* {vdd} is the supply of the corner, which signoff sets.

* ------------------------------------------------------------------------------
* Supply, 1 us ramp, through its source resistance
* ------------------------------------------------------------------------------
vsup   vsrc  0  dc {vdd} pwl(0 0 1u {vdd})
rsup   vsrc  vdd  10

* ------------------------------------------------------------------------------
* PD and TRIM through kit inverters, own driver supply
* ------------------------------------------------------------------------------
* The drivers sit on their own rail so that their leakage stays out of the
* macro current. Each source carries the complement of the pin level.
vdrv   vdrv  0  dc {vdd} pwl(0 0 1u {vdd})
vpd    pd_in 0  dc {vdd} pwl(0 {vdd} 50u {vdd} 50.02u 0 70u 0 70.02u {vdd})
vt4    t4_in 0  dc 0
vt3    t3_in 0  dc 0
vt2    t2_in 0  dc 0
vt1    t1_in 0  dc 0
vt0    t0_in 0  dc 0
xpd    pd    pd_in vdrv 0 sg13g2_inv_1
xt4    t4    t4_in vdrv 0 sg13g2_inv_1
xt3    t3    t3_in vdrv 0 sg13g2_inv_1
xt2    t2    t2_in vdrv 0 sg13g2_inv_1
xt1    t1    t1_in vdrv 0 sg13g2_inv_1
xt0    t0    t0_in vdrv 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Macro at code 31, 5 pF load
* ------------------------------------------------------------------------------
xdut   vdd 0 pd t4 t3 t2 t1 t0 vref semper_bias
cload  vref  0  5p
.include ../cells/semper_bias.sp
.include nodeset.inc

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* DC value at the same code, from the enabled operating point
op
let vref_dc = v(vref)
print vref_dc > wake_dc.txt

save v(vref) i(vsup) @n.xdut.xopen.xstart.xmit.nsg13_lv_pmos[ids] @n.xdut.xopen.xstart.xmib.nsg13_lv_pmos[ids] @n.xdut.xopen.xstart.xmik.nsg13_lv_pmos[ids] @n.xdut.xopen.xmir.xmpb.nsg13_lv_pmos[ids]
save @n.xdut.xopen.xstart.xsref.nsg13_lv_nmos[ids] @n.xdut.xopen.xstart.xsb.nsg13_lv_nmos[ids] @n.xdut.xopen.xstart.xsd1.nsg13_lv_nmos[ids]
tran 20n 130u 0 50n

* leakage of the power-down switches on VREF, b and d1, settled and enabled
meas tran leak_ref avg @n.xdut.xopen.xstart.xsref.nsg13_lv_nmos[ids] from=125u to=130u
meas tran leak_b avg @n.xdut.xopen.xstart.xsb.nsg13_lv_nmos[ids] from=125u to=130u
meas tran leak_d1 avg @n.xdut.xopen.xstart.xsd1.nsg13_lv_nmos[ids] from=125u to=130u
let leak_ref_na = abs(leak_ref) * 1e9
let leak_b_na = abs(leak_b) * 1e9
let leak_d1_na = abs(leak_d1) * 1e9
print leak_ref_na leak_b_na leak_d1_na

let idd = -i(vsup)
let inject = (@n.xdut.xopen.xstart.xmit.nsg13_lv_pmos[ids] + @n.xdut.xopen.xstart.xmib.nsg13_lv_pmos[ids] + @n.xdut.xopen.xstart.xmik.nsg13_lv_pmos[ids])
* The branch current is the mirror's leg into b, which keeps its schematic
* name when the core is extracted; it is positive into the core.
let branch = @n.xdut.xopen.xmir.xmpb.nsg13_lv_pmos[ids]
wrdata wake.txt v(vref) idd inject branch
.endc
.end
