.LIB mos_tt
  .param sg13g2_lv_nmos_ctl    = 1.2080
.ENDL mos_tt
