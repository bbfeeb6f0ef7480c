# ==============================================================================
# booster_timer.sdc  Timing constraints of the booster timer
# ==============================================================================

# ---- clock -------------------------------------------------------------------
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# create_clock leaves the clock ideal, so a read after the tree is built must
# propagate it again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---- derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- ports -------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en}]
set_load 0.005 [get_ports boost]

# en is asynchronous to clk. It clears every flop and opens the clock gate, and
# the release synchronizer resolves its rising edge, so its paths keep a bound
# instead of a check against clk.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
