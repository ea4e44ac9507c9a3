dcop circuit at ss_rclow (sourced by dcop.sp; a crossing, doc/crossings.md)
.include ../../build/models_ss_rclow.spice
.include top_en1.inc
.end
