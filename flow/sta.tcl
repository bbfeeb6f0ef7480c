# ==============================================================================
# sta.tcl  Routed timer timed at one corner
# ==============================================================================

set corner  $::env(TIMER_CORNER)
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# ---- design ------------------------------------------------------------------
# Only this corner's Liberty is read, so no latency of another corner leaks in.
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db   $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(TIMER_SDC)

# ---- reports -----------------------------------------------------------------
set detail $reports/7_timing_$corner.rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} > $detail
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} >> $detail
report_check_types -violators >> $detail
report_check_types -clock_gating_setup -clock_gating_hold -verbose >> $detail
report_disabled_edges >> $detail
report_parasitic_annotation >> $detail
check_setup -verbose >> $detail

# ---- figures -----------------------------------------------------------------
set figures [open $reports/7_timing_$corner.txt w]
puts $figures "corner = $corner"
puts $figures "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts $figures "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
close $figures
