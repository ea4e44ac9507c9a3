dcop circuit at tt (sourced by dcop.sp)
.include ../../build/models_tt.spice
.include top_en1.inc
.end
