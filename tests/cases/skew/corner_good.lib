* two corners of a cut-down kit corner file
.LIB mos_tt
  .param sg13g2_lv_nmos_ctl    = 1.2080
  .param sg13g2_lv_pmos_ctl    = 1.9570
  .param sg13g2_lv_pmos_toxo   = 1.0000

  .include sg13g2_moslv_mod.lib
.ENDL mos_tt
.LIB mos_tt_mismatch
  .param sg13g2_lv_pmos_ctl    = 9.9999
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt_mismatch
.LIB mos_ss
  .param sg13g2_lv_nmos_ctl    = 0.4939
  .param sg13g2_lv_pmos_ctl    = 1.3520
  .param sg13g2_lv_pmos_toxo   = 1.0400

  .include sg13g2_moslv_mod.lib
.ENDL mos_ss
