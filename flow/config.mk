# ==============================================================================
# config.mk  Stock OpenROAD flow settings for the booster timer
# ==============================================================================

TIMER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ---- design ------------------------------------------------------------------
export DESIGN_NAME     = booster_timer
export DESIGN_NICKNAME = booster_timer
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(abspath $(TIMER_FLOW)/../rtl/booster_timer.sv)
export SDC_FILE        = $(TIMER_FLOW)/booster_timer.sdc
export TIMER_SDC       = $(SDC_FILE)

# The hand-placed clock gate must keep its cells and its pin order.
export PRE_FLOORPLAN_TCL = $(TIMER_FLOW)/keep_gate.tcl

# ---- corners -----------------------------------------------------------------
# SLOW_LIB_FILES and FAST_LIB_FILES are the platform's.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan ---------------------------------------------------------------
# The core sits on the site and track grid, 8 rows of 72 sites, with room for
# the platform's supply ring around it.
export DIE_AREA    = 0 0 70.08 65.52
export CORE_AREA   = 17.76 17.64 52.32 47.88
export MAKE_TRACKS = $(TIMER_FLOW)/make_tracks.tcl
export PDN_TCL     = $(TIMER_FLOW)/pdn.tcl

# ---- clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TIMER_FLOW)/post_cts.tcl

# CTS_ARGS replaces the stage's own list, so it repeats the stock switches.
# Dummy loads are left out: the tree builder hung one on the gated clock with
# its output open, which broke the min-capacitance limit and stopped the final
# report's worst-path image with the flow waiting.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) -dont_use_dummy_load

# ---- routing -----------------------------------------------------------------
export FASTROUTE_TCL = $(TIMER_FLOW)/fastroute.tcl

# The fillers go in after detailed routing, so decap cells, which carry Metal1
# inside the cell, are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
