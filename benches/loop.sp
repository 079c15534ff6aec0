* ==============================================================================
* loop.sp  OTA loop gain, opened at the OTA output
* ==============================================================================
.param vdd=1.2

* ------------------------------------------------------------------------------
* Supply and drivers, code 16
* ------------------------------------------------------------------------------
vsup   vsrc  0  dc {vdd}
rsup   vsrc  vdd  10
vpd    pd_in 0  dc {vdd}
vt4    t4_in 0  dc 0
vt3    t3_in 0  dc {vdd}
vt2    t2_in 0  dc {vdd}
vt1    t1_in 0  dc {vdd}
vt0    t0_in 0  dc {vdd}
xpd    pd    pd_in vdd 0 sg13g2_inv_1
xt4    t4    t4_in vdd 0 sg13g2_inv_1
xt3    t3    t3_in vdd 0 sg13g2_inv_1
xt2    t2    t2_in vdd 0 sg13g2_inv_1
xt1    t1    t1_in vdd 0 sg13g2_inv_1
xt0    t0    t0_in vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Macro opened between OTA output (drive) and mirror gate (vg)
* ------------------------------------------------------------------------------
* Middlebrook double injection: a voltage probe in series and a current probe
* into the driving side, each run alone. Both are zero at DC.
xdut   vdd 0 pd t4 t3 t2 t1 t0 vref drive vg semper_bias_open
cload  vref  0  5p
vprobe vg    drive dc 0 ac 0
iprobe 0     drive dc 0 ac 0
.include ../cells/semper_bias.sp
.nodeset v(vg)=0.65 v(xdut.a)=0.25 v(xdut.b)=0.25 v(xdut.d1)=0.16
.nodeset v(xdut.o1)=0.8 v(xdut.nb)=0.27

.control
op
let vref_op_mv = 1000 * v(vref)
print vref_op_mv

* voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 100meg
let tv = -v(drive) / v(vg)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 100meg
let iload = -i(vprobe)
let ti = -(iload - 1) / iload

* loop gain
let tl  = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_deg find tph when tdb=0 fall=1
let pm_deg  = 180 + phase_deg
let ugf_khz = ugf_hz / 1000
print pm_deg ugf_khz
.endc
.end
