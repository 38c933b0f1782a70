# ORFS configuration of the sequencer, sky130hd
export DESIGN_NAME = ilm_sequencer
export DESIGN_NICKNAME = ilm_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(ILM_ROOT)/rtl/ilm_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ILM_ROOT)/flow/ilm_sequencer.sdc

# slow and fast corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# clock tree from the race bench's buffer types, two levels
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# timing repair after the tree, against the SDC sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ILM_ROOT)/flow/post_cts.tcl

# derates at every step
export PRE_FLOORPLAN_TCL = $(ILM_ROOT)/flow/derate.tcl
export PRE_RESIZE_TCL = $(ILM_ROOT)/flow/derate.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(ILM_ROOT)/flow/derate.tcl
export PRE_CTS_TCL = $(ILM_ROOT)/flow/derate.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ILM_ROOT)/flow/derate.tcl
export PRE_DETAIL_ROUTE_TCL = $(ILM_ROOT)/flow/derate.tcl
export PRE_FINAL_REPORT_TCL = $(ILM_ROOT)/flow/derate.tcl

# The outputs drive the macro's own buffers, so only the inputs get one.
export BUFFER_PORTS_ARGS = -inputs
# Set flops are 0.4 ns slower from clock to Q than dfrtp_1 at the slow corner, so the reset-to-one
# flop of rcol_n[1] is built as dfrtp_1 and an inverter.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_*
export NUM_CORES = 2
