# =============================================================================
# synth_timer.tcl  Booster timer mapped to SG13G2 standard cells
# =============================================================================

yosys -import

set rtl     [file dirname [file normalize [info script]]]
set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice   $kit/spice/sg13g2_stdcell.spice

# ---- synthesis ---------------------------------------------------------------
read_liberty -lib $liberty
read_verilog -sv $rtl/booster_timer.sv
synth -flatten -top booster_timer
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# ---- kit port order ----------------------------------------------------------
# Yosys sorts the pins of a Liberty cell by name, and write_spice lists nodes
# in the port order of the cell's module. The blackboxes are therefore rebuilt
# from the kit's SPICE subcircuits, supplies included.
set source [open $spice]
set stubs  [open kit_cells.v w]
foreach line [split [read $source] \n] {
    if {[regexp -nocase {^\.subckt\s+(sg13g2_\w+)\s+(.+)$} $line -> cell ports]} {
        set pins [lmap port $ports {string cat "inout " $port}]
        puts $stubs "(* blackbox *) module $cell ([join $pins {, }]); endmodule"
    }
}
close $source
close $stubs
read_verilog -overwrite kit_cells.v

# ---- supplies ----------------------------------------------------------------
add -inout vddl 1 booster_timer
add -inout vss  1 booster_timer
foreach path [tee -q -s result.string select -list booster_timer/t:sg13g2_*] {
    set cell [lindex [split $path /] end]
    connect -port $cell VDD vddl booster_timer
    connect -port $cell VSS vss  booster_timer
}

# ---- netlist -----------------------------------------------------------------
# Without the top attribute write_spice wraps the module in a subcircuit.
setattr -mod -unset top booster_timer
write_spice -neg vss -pos vddl booster_timer_cells.sp
