.LIB mos_tt
  .param sg13g2_lv_pmos_ctl    = 1.9570
.ENDL mos_tt
.LIB mos_tt
  .param sg13g2_lv_pmos_ctl    = 1.9570
.ENDL mos_tt
