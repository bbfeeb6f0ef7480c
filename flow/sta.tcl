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

# ---- clock gate enable check -------------------------------------------------
# OpenSTA breaks the loop done -> boost -> clock_gate -> gated clock -> done at
# the cell that forms boost. Its levelizer ignores set_disable_timing, so the
# break can't be moved, and no gating check is inferred at clock_gate/A. The
# check is summed here instead, along every path from a register output to
# clock_gate/A. Cell arcs come from report_dcalc, because the graph holds no
# delay for the broken arc. The arcs after it see the slew that the graph keeps
# at its output, which only the en input sets. That slew is a few ps off the
# one from done and moves a margin by about 1 ps.

proc gate_error {message} {
    error "clock gate check: $message"
}

proc pin_arrival {pin min_max transition} {
    set time [get_property $pin arrival_${min_max}_$transition]
    if {![string is double -strict $time] || abs($time) >= 1e20} {
        gate_error "[get_full_name $pin] has no $min_max $transition arrival ('$time')"
    }
    return $time
}

# The derates as write_sdc gives them back. A derate that differs between cell
# and net delays or between clock and data stops the check, because the sum
# applies one factor to every arc.
proc timing_derates {} {
    set channel [file tempfile copy .sdc]
    close $channel
    write_sdc $copy
    set channel [open $copy]
    set lines [split [read $channel] \n]
    close $channel
    file delete $copy

    set derates [dict create early 1.0 late 1.0]
    foreach line $lines {
        if {![string match set_timing_derate* $line]} {
            continue
        }
        if {![regexp {^set_timing_derate -(early|late) (\S+)$} $line -> kind factor]
            || ![string is double -strict $factor]} {
            gate_error "'$line' is not one derate for every arc"
        }
        dict set derates $kind $factor
    }
    return $derates
}

# Delays of one edge as {input output} transition pairs
proc arc_delays {edge min_max} {
    set from [get_property $edge from_pin]
    set to   [get_property $edge to_pin]
    if {[get_property $to direction] ne "output"} {
        return [dict create {rise rise} [get_property $edge delay_${min_max}_rise] \
                            {fall fall} [get_property $edge delay_${min_max}_fall]]
    }

    set from [get_full_name $from]
    set to   [get_full_name $to]
    sta::redirect_string_begin
    set failed [catch {report_dcalc -from $from -to $to -$min_max -digits 6} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        gate_error "report_dcalc $from -> $to: $message"
    }

    set delays [dict create]
    set arc {}
    foreach line [split $text \n] {
        if {[regexp {^\S+ ([\^v]) -> \S+ ([\^v])$} $line -> input output]} {
            set arc [string map {^ rise v fall} [list $input $output]]
        } elseif {[regexp {^Delay = (\S+)$} $line -> delay]} {
            if {$arc eq {} || ![string is double -strict $delay]} {
                gate_error "report_dcalc $from -> $to: unread line '$line'"
            }
            # Conditional arcs repeat a transition pair.
            if {[dict exists $delays $arc]} {
                set other [dict get $delays $arc]
                set delay [expr {$min_max eq "max" ? max($delay, $other) : min($delay, $other)}]
            }
            dict set delays $arc $delay
            set arc {}
        }
    }
    if {![dict size $delays]} {
        gate_error "report_dcalc gave no delay for $from -> $to"
    }
    return $delays
}

# Edge lists from register outputs to pin
proc enable_paths {pin registers {path {}} {visited {}}} {
    set name [get_full_name $pin]
    if {$name in $registers} {
        return [list $path]
    }
    if {$name in $visited} {
        gate_error "combinational loop at $name"
    }
    lappend visited $name

    set paths {}
    foreach edge [get_timing_edges -to $pin] {
        set from [get_property $edge from_pin]
        lappend paths {*}[enable_paths $from $registers [linsert $path 0 $edge] $visited]
    }
    return $paths
}

proc table_value {values transition} {
    if {[dict exists $values $transition]} {
        return [format %.4f [dict get $values $transition]]
    }
    return -
}

# Late and early arrival of each transition at the end of path, with one row
# written to channel for each pin
proc enable_arrivals {path derates channel} {
    set start [get_property [lindex $path 0] from_pin]
    foreach transition {rise fall} {
        dict set late  $transition [pin_arrival $start max $transition]
        dict set early $transition [pin_arrival $start min $transition]
    }
    set row "%-36s %8s %8s %8s %8s %8s %8s %8s %8s"
    puts $channel [format $row [get_full_name $start] - - - - \
        {*}[lmap transition {rise fall} {table_value $late $transition}] \
        {*}[lmap transition {rise fall} {table_value $early $transition}]]

    foreach edge $path {
        set arcs [dict create max [arc_delays $edge max] min [arc_delays $edge min]]
        set reached [dict create max {} min {}]
        set widest  [dict create max {} min {}]
        foreach {min_max times factor} [list max $late [dict get $derates late] \
                                             min $early [dict get $derates early]] {
            dict for {arc delay} [dict get $arcs $min_max] {
                lassign $arc input output
                if {![dict exists $times $input]} {
                    continue
                }
                set time [expr {[dict get $times $input] + $factor * $delay}]
                set best [dict get $reached $min_max]
                if {![dict exists $best $output]
                    || ($min_max eq "max" && $time > [dict get $best $output])
                    || ($min_max eq "min" && $time < [dict get $best $output])} {
                    dict set reached $min_max $output $time
                    dict set widest  $min_max $output $delay
                }
            }
        }
        set late  [dict get $reached max]
        set early [dict get $reached min]
        if {![dict size $late] || ![dict size $early]} {
            gate_error "no arc carries a transition to [get_full_name [get_property $edge to_pin]]"
        }

        set cells {}
        foreach values [list [dict get $widest max] [dict get $widest min] $late $early] {
            foreach transition {rise fall} {
                lappend cells [table_value $values $transition]
            }
        }
        puts $channel [format $row [get_full_name [get_property $edge to_pin]] {*}$cells]
    }
    return [list $late $early]
}

set gate_enable [get_pins clock_gate/A]
set gate_clock  [get_pins clock_gate/B]
set registers   [lmap pin [all_registers -output_pins] {get_full_name $pin}]
set paths       [enable_paths $gate_enable $registers]
if {![llength $paths]} {
    gate_error "no register output reaches clock_gate/A"
}
set derates [timing_derates]

set channel [open $detail a]
puts $channel ""
puts $channel "Clock gate enable check, clock_gate/A against clk at clock_gate/B"
puts $channel "Arc delays as calculated, arrivals with derate late\
    [dict get $derates late] and early [dict get $derates early], in ns."
puts $channel "Each row gives the transition at its own pin."
puts $channel ""
puts $channel [format "%-36s %17s %17s %17s %17s" Pin "delay max" "delay min" \
                   "arrival late" "arrival early"]
puts $channel [format "%-36s %8s %8s %8s %8s %8s %8s %8s %8s" "" \
                   rise fall rise fall rise fall rise fall]

set enable_late  -1e30
set enable_early 1e30
foreach path $paths {
    lassign [enable_arrivals $path $derates $channel] late early
    foreach time [dict values $late] {
        set enable_late [expr {max($enable_late, $time)}]
    }
    foreach time [dict values $early] {
        set enable_early [expr {min($enable_early, $time)}]
    }
    puts $channel ""
}

# An or-type gate passes clk while its enable is low, so the enable may change
# only while clk is high: after the rising edge and before the falling one.
set clock_fall [pin_arrival $gate_clock min fall]
set clock_rise [pin_arrival $gate_clock max rise]
set gate_setup [expr {$clock_fall - $enable_late}]
set gate_hold  [expr {$enable_early - $clock_rise}]

set row "%-36s %8.4f"
puts $channel [format $row "clk fall at clock_gate/B, early" $clock_fall]
puts $channel [format $row "enable at clock_gate/A, late" $enable_late]
puts $channel [format $row "gate setup margin" $gate_setup]
puts $channel [format $row "enable at clock_gate/A, early" $enable_early]
puts $channel [format $row "clk rise at clock_gate/B, late" $clock_rise]
puts $channel [format $row "gate hold margin" $gate_hold]
close $channel

# ---- figures -----------------------------------------------------------------
set figures [open $reports/7_timing_$corner.txt w]
puts $figures "corner = $corner"
puts $figures "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts $figures "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts $figures "gate_setup_ns = [format %.4f $gate_setup]"
puts $figures "gate_hold_ns = [format %.4f $gate_hold]"
close $figures
