export DESIGN_NAME     = conv_ctrl
export DESIGN_NICKNAME = conv_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(OLAPEX_ROOT)/rtl/conv_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(OLAPEX_ROOT)/flow/conv_ctrl.sdc

# the SDC again after the tree, so that port budgets count from its mean arrival
export OLAPEX_SDC             = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(OLAPEX_ROOT)/flow/post_cts.tcl

# The slow corner lies below the element's 1.7 V and the fast one above its 1.9 V. Both are
# the -40 C views, because on the routed design ss at -40 C left less setup slack than ss at
# 100 C, and ff at -40 C less hold slack than ff at 100 C.
LIBERTY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# The detailed router reuses the access points that the global router's pin access stored,
# which saves about two minutes of CPU. An instance without them would be left unrouted or
# with violations, and the figures would show it.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1
