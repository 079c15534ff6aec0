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
cload  vref  0  5p
.include ../cells/semper_bias.sp

.control
option method=gear reltol=1e-4

save v(vref) @n.xdut.xopen.xcore.xm2.nsg13_lv_nmos[ids] @n.xdut.xopen.xcore.xm1a.nsg13_lv_nmos[ids]
tran 20n 45u 0 50n

* started: the pair conducts as at its operating point
* M2 (on b) and one of the eight M1 units (on d1) carry equal currents at the
* operating point, so a unit of M1 carries an eighth of M2's current there.
* With the pair off (the zero state, or the flat state with a and b near
* 0.15 V) the unit carries about as much as M2. The run counts as started
* when M2 carries more than four units' worth and it and VREF are flat to
* 0.5 % over the last 3 us. The DC value of a mismatch sample is not used,
* because Newton fails to solve the operating point of some samples that start
* and settle in transient.
let m2 = @n.xdut.xopen.xcore.xm2.nsg13_lv_nmos[ids]
let m1_unit = @n.xdut.xopen.xcore.xm1a.nsg13_lv_nmos[ids]
meas tran m2_end avg m2 from=42u to=45u
meas tran m2_low min m2 from=42u to=45u
meas tran m2_high max m2 from=42u to=45u
meas tran m1_unit_end avg m1_unit from=42u to=45u
meas tran vref_end avg v(vref) from=42u to=45u
meas tran vref_low min v(vref) from=42u to=45u
meas tran vref_high max v(vref) from=42u to=45u
let pair_ratio = m2_end / (abs(m1_unit_end) + 1e-15)
let m2_flat = (m2_low gt 0.995 * m2_end) * (m2_high lt 1.005 * m2_end)
let vref_flat = (vref_low gt 0.995 * vref_end) * (vref_high lt 1.005 * vref_end)
let started = m2_flat * vref_flat * (pair_ratio gt 4)
print pair_ratio started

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
