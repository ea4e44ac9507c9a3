dcop circuit at ss_cold (sourced by dcop.sp)
.include ../../build/models_ss_cold.spice
.include top_en1.inc
.end
