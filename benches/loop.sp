* ==============================================================================
* loop.sp  OTA loop gain, opened at the OTA output
* ==============================================================================
* {vdd} is the supply of the corner, which signoff sets.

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
* into the driving side, each run alone. Both are zero at DC. The opened macro
* sits in a wrapper with the probes, so that its nodes carry the same names as
* in the closed macro and the shared operating-point hints reach them.
.subckt loop_dut VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF
xopen  VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF drive vg semper_bias_open
vprobe vg    drive dc 0 ac 0
iprobe VSS   drive dc 0 ac 0
.ends loop_dut

xdut   vdd 0 pd t4 t3 t2 t1 t0 vref loop_dut
cload  vref  0  5p
.include ../cells/semper_bias.sp
.include nodeset.inc

.control
op
let vref_op_mv = 1000 * v(vref)
print vref_op_mv

* voltage injection
alter v.xdut.vprobe acmag=1
alter i.xdut.iprobe acmag=0
ac dec 40 10 100meg
let tv = -v(xdut.drive) / v(xdut.vg)

* current injection
alter v.xdut.vprobe acmag=0
alter i.xdut.iprobe acmag=1
ac dec 40 10 100meg
let iload = -i(v.xdut.vprobe)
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
