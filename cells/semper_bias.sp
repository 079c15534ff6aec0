* ==============================================================================
* semper_bias.sp  Top level of the 600 mV reference macro
* ==============================================================================

* ------------------------------------------------------------------------------
* Macro with the OTA output brought out
* ------------------------------------------------------------------------------
* drive is the OTA output and vg the mirror gate. The macro below joins them,
* and the loop bench opens the join to measure the loop gain.
.subckt semper_bias_open VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF drive vg

xctrl  VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pd_buf pdb sh4 sh3 sh2 sh1 sh0 sb_ctrl
xstart VDD VSS pd_buf pdb vg tail b o1 nb d1 pp p4 gin nr g3 r4 r5 VREF sb_startup
xota   VDD VSS a b vg drive tail o1 nb pd_buf pdb sb_ota
xmir   VDD VSS vg a b d1 r4 r5 VREF s sb_mirror
xcore  VDD VSS vg b d1 r4 r5 pp p4 gin nr g3 VREF s sb_core
* The trim dummies' gates hang from pdb, not VDD: their gate tunnelling drew
* 18 nA in power-down at ff and 85 C.
xtrim  VREF VSS pdb sh4 sh3 sh2 sh1 sh0 sb_trim

* estimated wire loads
* Routing between blocks is estimated at 0.1 fF/um. Long nets are the mirror
* gate and the power-down lines that reach every block. The core's nodes (b,
* d1, r4, r5, s) carry the drawn core's extracted wiring instead, whose tracks
* run to the core's edge where the other blocks join them.
cw_vg   vg     VSS 40f
cw_a    a      VSS 20f
cw_out  VREF   VSS 30f
cw_tail tail   VSS 10f
cw_o1   o1     VSS 10f
cw_pd   pd_buf VSS 40f
cw_pdb  pdb    VSS 40f

.ends semper_bias_open

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
.subckt semper_bias VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF
xopen  VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF vg vg semper_bias_open
.ends semper_bias
