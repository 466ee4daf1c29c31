# Sequencer on sky130hd through the stock ORFS flow (flow/flow.sh sets PROJECT_ROOT)
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sequencer.sdc
export SEQUENCER_SDC      = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang
# The product's column of 128 clusters, one SEL output each
export VERILOG_TOP_PARAMS = N 128

# A sparse core: the 141 output pins crowd a dense one. At 40% and density 0.60 global placement took ten
# routability passes (159 s) and the flow 369 s on 4 threads; here four passes (7 s) and 166 s.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# Repair at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Port budgets follow the tree: the SDC is read again after CTS and timing is repaired there
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# Derates and tie-cell padding before every stage that places or repairs (flow/stage.tcl)
export PRE_FLOORPLAN_TCL                = $(PROJECT_ROOT)/flow/stage.tcl
export PRE_GLOBAL_PLACE_TCL             = $(PROJECT_ROOT)/flow/stage.tcl
export PRE_RESIZE_TCL                   = $(PROJECT_ROOT)/flow/stage.tcl
export PRE_DETAIL_PLACE_TCL             = $(PROJECT_ROOT)/flow/stage.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/stage.tcl
export PRE_CTS_TCL                      = $(PROJECT_ROOT)/flow/stage.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(PROJECT_ROOT)/flow/stage.tcl
