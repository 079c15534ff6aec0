* ==============================================================================
* trim_steps.sp  R6 against trim code, all 32 codes
* ==============================================================================

* A block bench: sb_ctrl and sb_trim alone, fed 3 uA as the mirror's output leg
* feeds R6. signoff gives it the models and {vdd} of the corner it is run at
* (`signoff sim signoff/semper_bias.toml trim_steps`); no row judges its
* figures, which back the trim segment sizes.

* ------------------------------------------------------------------------------
* Supply and pin drivers
* ------------------------------------------------------------------------------
Vsupply   VDD       0  {vdd}

* each pin is driven through a kit inverter, so a source at 0 V sets its bit
Vdrive_pd drive_pd  0  {vdd}
Vdrive4   drive4    0  {vdd}
Vdrive3   drive3    0  {vdd}
Vdrive2   drive2    0  {vdd}
Vdrive1   drive1    0  {vdd}
Vdrive0   drive0    0  {vdd}

Xpin_pd   pd_pin  drive_pd  VDD 0  sg13g2_inv_1
Xpin4     trim4   drive4    VDD 0  sg13g2_inv_1
Xpin3     trim3   drive3    VDD 0  sg13g2_inv_1
Xpin2     trim2   drive2    VDD 0  sg13g2_inv_1
Xpin1     trim1   drive1    VDD 0  sg13g2_inv_1
Xpin0     trim0   drive0    VDD 0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Control logic and R6
* ------------------------------------------------------------------------------
Xctrl VDD 0 pd_pin trim4 trim3 trim2 trim1 trim0 pd_buf pdb sh4 sh3 sh2 sh1 sh0 sb_ctrl
Xtrim out 0 VDD sh4 sh3 sh2 sh1 sh0 sb_trim

* output leg current of the mirror
Iout      0  out  3u

* A stack of on sg13_lv switches fails the first Newton solve and falls back to
* gmin stepping. Starting the switch nodes at ground avoids it.
.nodeset v(xtrim.n5)=0 v(xtrim.n4)=0 v(xtrim.n3)=0 v(xtrim.n2)=0 v(xtrim.n1)=0

.control
save out VDD

* A step is 0.5 % of V(out), so the default reltol of 1e-3 would swamp it.
option reltol=1e-7 vntol=1e-9 abstol=1e-15

* supply level as simulated
op
set run = $curplot
setplot const
let level = {$run}.v(vdd)

* R6 at every code; a failed operating point prints an error, which voids the run
let r6 = vector(32)
let code = 0
foreach bit4 0 1
  foreach bit3 0 1
    foreach bit2 0 1
      foreach bit1 0 1
        foreach bit0 0 1
          let drive = level*(1 - $bit4)
          alter vdrive4 dc = $&drive
          let drive = level*(1 - $bit3)
          alter vdrive3 dc = $&drive
          let drive = level*(1 - $bit2)
          alter vdrive2 dc = $&drive
          let drive = level*(1 - $bit1)
          alter vdrive1 dc = $&drive
          let drive = level*(1 - $bit0)
          alter vdrive0 dc = $&drive
          op
          set run = $curplot
          setplot const
          let r6[code] = {$run}.v(out)/3e-6
          let code = code + 1
        end
      end
    end
  end
end

* figures; the 15 to 16 step carries through every segment
let lsb               = 0.005*r6[16]
let steps             = r6[1,31] - r6[0,30]
let r6_code16_kohm    = r6[16]/1e3
let step_min_lsb      = vecmin(steps)/lsb
let step_max_lsb      = vecmax(steps)/lsb
let step_carry_lsb    = steps[15]/lsb
let span_low_pct      = 100*(r6[0]/r6[16] - 1)
let span_high_pct     = 100*(r6[31]/r6[16] - 1)
print r6_code16_kohm step_min_lsb step_max_lsb step_carry_lsb span_low_pct span_high_pct
.endc

.end
