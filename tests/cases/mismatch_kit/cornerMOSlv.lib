* corner library shaped like the kit's, with its own mismatch figures
.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo = 1.0
  .include models.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
  .param sg13g2_lv_nmos_vfbo = 1.0
  .include mismatch.lib
  .include models_mismatch.lib
.ENDL mos_tt_mismatch

.LIB mos_ss_mismatch
  .include mismatch.lib
.ENDL mos_ss_mismatch

.LIB mos_ff_mismatch
  .include absent.lib
.ENDL mos_ff_mismatch

.LIB mos_fs_mismatch
  .include mismatch.lib
  .include models_fixed_width.lib
.ENDL mos_fs_mismatch
