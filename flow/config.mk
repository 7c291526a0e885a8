# =============================================================================
# config.mk    ORFS settings of kls_ctrl on sky130hd
# =============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = kls_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/kls_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is erased before clock tree synthesis, so the hook finds the
# constraints under this name.
export KLS_CTRL_SDC       = $(FLOW_DIR)/constraint.sdc

# The flow reads the period from the SDC in ns and hands it to abc as ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# -----------------------------------------------------------------------------
# Timing corners
# -----------------------------------------------------------------------------

# The kit's slowest and fastest views that bracket 1.62 to 1.98 V and 0 to
# 85 C, so both sides are pessimistic.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export DIE_AREA       = 0 0 70 70
export CORE_AREA      = 5.52 5.44 64.4 64.6
export PLACE_DENSITY  = 0.45

# The ports drive and are driven by the decoder, the write drivers and the
# pins straight, so no buffer adds to their budgets.
export DONT_BUFFER_PORTS = 1

# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# -----------------------------------------------------------------------------
# Clock and timing repair
# -----------------------------------------------------------------------------

# No clock tree is built (pre_cts.tcl), and the repair after that step runs
# in post_cts.tcl once the clock is propagated.
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl
