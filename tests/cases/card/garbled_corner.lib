* small_corner.lib with a letter in the ss oxide factor
.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_nmos_toxovo = 1.0000
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.25x0
  .param sg13g2_lv_nmos_toxovo = 1.0000
.ENDL mos_ss
