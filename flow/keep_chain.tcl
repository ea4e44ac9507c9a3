# ORFS hook (PRE_FLOORPLAN_TCL): BOOST's delay chain (nine clkdlybuf4s50_1), its gate and the
# buf_8 on BOOST stay as synthesised: no resizing of the cells, no buffer on the nets between
# them or on BOOST. Stops the flow if the chain is not found whole.
set chain [get_cells -filter "ref_name == sky130_fd_sc_hd__clkdlybuf4s50_1" *]
set bbuf  [get_cells -filter "ref_name == sky130_fd_sc_hd__buf_8" *]
if { [llength $chain] != 9 || [llength $bbuf] != 1 } {
  error "keep_chain: [llength $chain] delay cells and [llength $bbuf] buf_8 (want 9 and 1)"
}
# global_connect skips a dont_touch instance (ODB-0383), so the cells' supply pins are joined to
# the platform's nets (its pdn.tcl rules) first.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_dont_touch $chain
set_dont_touch $bbuf
foreach c $chain {
  set_dont_touch [get_nets -of_objects [get_pins -of_objects $c -filter "direction == output"]]
}
set_dont_touch [get_nets -of_objects [get_pins -of_objects $bbuf]]
puts "keep_chain: dont_touch on [llength $chain] delay cells, buf_8 and their nets"
