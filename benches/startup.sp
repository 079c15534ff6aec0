* ==============================================================================
* startup.sp  Wake from PD alone, short enough for the mismatch run
* ==============================================================================
* {vdd} is the supply of the corner, which signoff sets.

* ------------------------------------------------------------------------------
* Supply and drivers, code 16, PD falls at 5 us
* ------------------------------------------------------------------------------
vsup   vsrc  0  dc {vdd}
rsup   vsrc  vdd  10
vdrv   vdrv  0  dc {vdd}
vpd    pd_in 0  dc {vdd} pwl(0 0 5u 0 5.02u {vdd})
vt4    t4_in 0  dc 0
vt3    t3_in 0  dc {vdd}
vt2    t2_in 0  dc {vdd}
vt1    t1_in 0  dc {vdd}
vt0    t0_in 0  dc {vdd}
xpd    pd    pd_in vdrv 0 sg13g2_inv_1
xt4    t4    t4_in vdrv 0 sg13g2_inv_1
xt3    t3    t3_in vdrv 0 sg13g2_inv_1
xt2    t2    t2_in vdrv 0 sg13g2_inv_1
xt1    t1    t1_in vdrv 0 sg13g2_inv_1
xt0    t0    t0_in vdrv 0 sg13g2_inv_1

xdut   vdd 0 pd t4 t3 t2 t1 t0 vref semper_bias

* thermal voltage at the run's temperature, for the pair's gate ratio
bvt    vt    0  v=8.617333e-5*(temper+273.15)
cload  vref  0  5p
.include ../cells/semper_bias.sp

.control
option method=gear reltol=1e-4

save v(vref) v(vt) v(xdut.xopen.xcore.g1) v(xdut.xopen.xcore.g2) @n.xdut.xopen.xmir.xmpb.nsg13_lv_pmos[ids]
tran 20n 45u 0 50n

* started: the pair conducts as at its operating point
* The extracted core keeps the names of its nets but not of its devices, so the
* pair is judged by its gates. M2 and a unit of M1 share their source s, and in
* weak inversion their currents stand in the ratio exp((V(g2) - V(g1)) / (n VT)).
* At the operating point M2 carries eight units' worth, so the gates stand
* n VT ln 8 apart. With the pair off (the zero state, or the flat state with a
* and b near 0.15 V) the unit carries about as much as M2 and the gates sit
* together. gate_ratio is exp((V(g2) - V(g1)) / VT), the ratio with n taken as
* 1: it reads 8^n, 8 to 20, at the operating point and about 1 with the pair
* off. The run counts as started when gate_ratio exceeds 4 and the mirror's
* leg into b and VREF are flat to 0.5 % over the last 3 us. The DC value of a
* mismatch sample is not used, because Newton fails to solve the operating
* point of some samples that start and settle in transient.
let gate_dv = v(xdut.xopen.xcore.g2) - v(xdut.xopen.xcore.g1)
let leg_b = @n.xdut.xopen.xmir.xmpb.nsg13_lv_pmos[ids]
meas tran gate_dv_end avg gate_dv from=42u to=45u
meas tran vt_end avg v(vt) from=42u to=45u
meas tran leg_b_end avg leg_b from=42u to=45u
meas tran leg_b_low min leg_b from=42u to=45u
meas tran leg_b_high max leg_b from=42u to=45u
meas tran vref_end avg v(vref) from=42u to=45u
meas tran vref_low min v(vref) from=42u to=45u
meas tran vref_high max v(vref) from=42u to=45u
let gate_ratio = exp(gate_dv_end / vt_end)
let leg_flat = (leg_b_low gt 0.995 * leg_b_end) * (leg_b_high lt 1.005 * leg_b_end)
let vref_flat = (vref_low gt 0.995 * vref_end) * (vref_high lt 1.005 * vref_end)
let started = leg_flat * vref_flat * (gate_ratio gt 4)
print gate_ratio started

* start time to 0.5 % of the end value, from the PD edge
* A band edge never crossed keeps its zero and bounds nothing.
let upper = 1.005 * vref_end
let lower = 0.995 * vref_end
let t_upper = 0
let t_lower = 0
meas tran t_upper when v(vref)=upper cross=last
meas tran t_lower when v(vref)=lower cross=last
let t_last = t_upper * (t_upper gt t_lower) + t_lower * (t_lower ge t_upper)
let start_us = (t_last - 5u) * 1e6
print start_us
.endc
.end
