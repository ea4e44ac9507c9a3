dcop circuit at ff_rchigh (sourced by dcop.sp; a crossing, doc/crossings.md)
.include ../../build/models_ff_rchigh.spice
.include top_en1.inc
.end
