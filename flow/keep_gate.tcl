# ==============================================================================
# keep_gate.tcl  Hand-placed clock gate left as drawn
# ==============================================================================

# Timing repair could swap the gate's inputs or resize it. The gate takes clk on
# its B input so that no inverter inside it toggles with clk in power-down.
set_dont_touch [get_cells {boost_inverter clock_gate}]
