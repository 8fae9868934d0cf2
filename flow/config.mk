# =============================================================================
# config.mk  ORFS settings of pll_ctrl on sky130hd
# =============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(RTL_DIR)/pll_ctrl_pkg.sv \
                       $(filter-out %/pll_ctrl_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export LOGIC_SDC     = $(FLOW_DIR)/constraint.sdc

# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------
export SYNTH_HDL_FRONTEND = slang

# The platform maps every adder onto the slow full-adder cells, and -noabc
# does not stop it, so the map file is emptied.
export ADDER_MAP_FILE :=

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50

# One free site each side of every cell eases pin access in detailed route
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
export OR_SEED = 7

# Global route has already found the pin access points and kept them up to
# date through its repairs, so detailed route reuses them. The stock antenna
# loop would reroute with the same arguments and fail on the new diodes, so
# post_route.tcl takes its place.
export DETAILED_ROUTE_ARGS             = -or_seed $(OR_SEED) -no_pin_access -verbose 1
export SKIP_ANTENNA_REPAIR_POST_DRT    = 1
export POST_DETAIL_ROUTE_TCL           = $(FLOW_DIR)/post_route.tcl
