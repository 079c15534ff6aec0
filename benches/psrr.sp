* ==============================================================================
* psrr.sp  Supply rejection at VREF with a 5 pF load
* ==============================================================================
* {vdd} is the supply of the corner, which signoff sets.

* ------------------------------------------------------------------------------
* Supply with its AC stimulus, through 10 Ohm
* ------------------------------------------------------------------------------
vsup   vsrc  0  dc {vdd} ac 1
rsup   vsrc  vdd  10

* ------------------------------------------------------------------------------
* Drivers on a quiet rail, code 16
* ------------------------------------------------------------------------------
vdrv   vdrv  0  dc {vdd}
vpd    pd_in 0  dc {vdd}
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
.include nodeset.inc

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vsrc)
op
let vref_op_mv = 1000 * v(vref)
print vref_op_mv
ac dec 20 100 10meg
let rejection = -db(v(vref) / v(vsrc))
meas ac db_10k find rejection at=10k
meas ac db_1m  find rejection at=1meg

* rejection curve for the datasheet
wrdata psrr.txt rejection
.endc
.end
