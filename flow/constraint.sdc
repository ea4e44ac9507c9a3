# lewlock_ctrl: timing constraints of the control logic (flow/run.sh, ORFS and the slack report).
# The block has no clock. EN and CODE come from registers of the radio's controller and the
# outputs go to the divider's analog blocks; a virtual clock stands for the controller's clock
# so that every path from EN and CODE to an output is timed: 10 ns (a 100 MHz controller), with
# 1 ns of it outside the block on each side. The longest path is EN through the nine delay
# cells to BOOST's falling edge, about 5.8 ns at the slow corner.
create_clock -name vclk -period 10.0
set_input_delay  1.0 -clock vclk [get_ports {EN CODE0 CODE1}]
set_output_delay 1.0 -clock vclk [all_outputs]

# The inputs' edges and the outputs' loads of benches/design/ctrl_tran.sp: BOOST drives the
# switch gates in the tail and the injection bias (about 0.1 pF), every other output about
# 10 fF (the bank switches' bias resistors and gates, the enables' gates).
set_input_transition 0.05 [get_ports {EN CODE0 CODE1}]
set_load 0.100 [get_ports BOOST]
set_load 0.010 [get_ports {ENA ENB SW0 SW1 SW2 SWB0 SWB1 SWB2}]

# 5 % derate on every delay: early paths 5 % faster, late paths 5 % slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
