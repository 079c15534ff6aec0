* ==============================================================================
* noise.sp  Output noise of VREF with a 5 pF load
* ==============================================================================
* {vdd} is the supply of the corner, which signoff sets.

* ------------------------------------------------------------------------------
* Supply through 10 Ohm, the noise analysis input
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

* KLU gives wrong .noise results, so the solver is pinned to Sparse.
.options sparse

.control
save v(vref) onoise_spectrum onoise_total

* operating point
* A failed operating point falls back to a transient one without a word, and
* the zero-current state is silent too, so the noise runs only when VREF sits
* in the trim window of the running state.
op
let vref_op_mv = 1000 * v(vref)
print vref_op_mv
if (vref_op_mv < 558) or (vref_op_mv > 652)
  echo Error: VREF at the operating point is outside 558 to 652 mV so no noise is run
  quit 1
end

* density at 1 kHz
noise v(vref) vsup lin 1 1k 1k
let density_1k_nv = 1e9 * onoise_spectrum
print density_1k_nv

* 0.1 to 10 Hz
noise v(vref) vsup dec 20 0.1 10
let noise_lf_uv = 1e6 * onoise_total
print noise_lf_uv

* 10 Hz to 100 kHz
noise v(vref) vsup dec 20 10 100k
let noise_wide_uv = 1e6 * onoise_total
print noise_wide_uv
.endc
.end
