dcop circuit at ff_hot_lv (sourced by dcop.sp; a crossing, doc/crossings.md)
.include ../../build/models_ff_hot_lv.spice
.include top_en1.inc
.end
