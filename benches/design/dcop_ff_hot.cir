dcop circuit at ff_hot (sourced by dcop.sp)
.include ../../build/models_ff_hot.spice
.include top_en1.inc
.end
