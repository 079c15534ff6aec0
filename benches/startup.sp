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

save v(vref)
tran 20n 45u 0 50n

* started: the last 3 us are flat to 0.5 % and far from the zero state
* The DC value of a mismatch sample is not used, because Newton fails to solve
* the operating point of some samples that start and settle in transient.
meas tran vref_end avg v(vref) from=42u to=45u
meas tran vref_low min v(vref) from=42u to=45u
meas tran vref_high max v(vref) from=42u to=45u
let flat = (vref_low gt 0.995 * vref_end) * (vref_high lt 1.005 * vref_end)
let started = flat * (vref_end gt 0.45) * (vref_end lt 0.75)
print started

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
