# thorn_logic through the stock ORFS flow on sky130hd, timed at the slow and fast corners
THORN_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
THORN_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = thorn_logic
export DESIGN_NICKNAME = thorn_logic
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(THORN_FLOW)/../rtl/*.sv))
export SDC_FILE           = $(THORN_FLOW)/constraint.sdc
export THORN_SDC          = $(THORN_FLOW)/constraint.sdc

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(THORN_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(THORN_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(THORN_FLOW)/post_cts.tcl

# Detailed routing computes its own pin access, so that the pass after the antenna repair reaches
# the pins of the diodes that the repair inserts.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
