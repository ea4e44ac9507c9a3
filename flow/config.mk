# ORFS design configuration of lewlock_ctrl on sky130hd (flow/run.sh passes it as DESIGN_CONFIG).
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT  := $(abspath $(FLOW_DIR)/..)

export PLATFORM        = sky130hd
export DESIGN_NAME     = lewlock_ctrl
export DESIGN_NICKNAME = lewlock_ctrl
# The RTL instantiates kit cells (the delay chain and BOOST's buf_8); the slang front end reads
# it as rtl/synth.ys does, and the cells resolve against the Liberty.
export VERILOG_FILES      = $(PROJECT)/rtl/lewlock_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Two library corners, the kit Liberty nearest the specification's supply and temperature
# corners: slow ss_n40C_1v76 for 1.71 V, -40 C (ss_n40C_1v60 is 0.11 V away against 0.05 V);
# fast ff_100C_1v95 for 1.89 V, 85 C (ff_n40C_1v95 is 125 C away). Synthesis maps with the
# platform's typical Liberty.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v76.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Nineteen cells: a fixed 50 x 50 um die holds one met4 and one met5 strap pair of the
# platform's grid (27 um pitch) over the rows.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.35

# The delay chain and BOOST's buffer are kept as drawn: dont_touch on the cells and the nets
# between them before the first repair (PRE_FLOORPLAN_TCL), and no port buffers (each output
# is driven by the cell chosen for its load, BOOST by buf_8 into 0.1 pF).
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_chain.tcl
export DONT_BUFFER_PORTS = 1

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
