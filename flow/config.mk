# ============================================================================
# config.mk  ORFS design configuration of the PGA controller
# ============================================================================

CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ---- design ----------------------------------------------------------------
export DESIGN_NAME        = pga_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(CONFIG_DIR)/../rtl/pga_ctrl.sv)
export SDC_FILE           = $(CONFIG_DIR)/pga_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners and run -------------------------------------------------------
# Hold repair aims 0.1 ns past zero so that the 5% derate of the routed
# timing still leaves the fast corner clean.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export OR_SEED            = 7
export NUM_CORES          = 2

# ---- floorplan -------------------------------------------------------------
# The power ring needs a core of 100 um or more and about 17 um around it.
# Core edges sit on the 0.48 um site and 3.78 um row grid, so the floorplan
# does not move them.
export DIE_AREA           = 0 0 141.12 147.42
export CORE_AREA          = 20.16 22.68 120.96 124.74
export MAKE_TRACKS        = $(CONFIG_DIR)/tracks.tcl

# ---- clock tree ------------------------------------------------------------
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- routing ---------------------------------------------------------------
export FASTROUTE_TCL      = $(CONFIG_DIR)/fastroute.tcl

# Decap cells carry Metal1 inside the cell and would clash with routes that
# are already there, so only the plain fillers go in after routing.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
