# ------------------------------------------------------------------------------
# trim_flow.mk  OpenROAD flow settings for the trim logic
# ------------------------------------------------------------------------------

FLOW_DIR    := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = hebo_trim_top
export DESIGN_NICKNAME    = hebo_trim
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/hebo_trim_top.sv $(PROJECT_DIR)/rtl/hebo_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/hebo_trim.sdc

# ORFS drops SDC_FILE before clock tree synthesis, so the hook reads the
# constraints under this name
export HEBO_SDC           = $(FLOW_DIR)/hebo_trim.sdc

# Timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Timing repair after clock tree synthesis runs in a hook that reads the
# constraints again with the tree marked as built, as the final timing does
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Tie cell spacing, before every legalisation
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/tie_padding.tcl
export PRE_DETAIL_ROUTE_TCL             = $(FLOW_DIR)/tie_padding.tcl
