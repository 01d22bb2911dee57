* corner sections written in upper case, as the kit writes them
.LIB MOS_TT
  .param sg13g2_lv_nmos_vfbo = 1.0
.ENDL MOS_TT
.LIB mos_ss
.ENDL mos_ss
