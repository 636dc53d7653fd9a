# Transient end times: a run that ends before the output settles, or before the holding current falls, is void

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::aged_sense::build [scratch transient]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set a21oi sky130_fd_sc_hd__a21oi_1
set ebufn sky130_fd_sc_hd__ebufn_2
foreach cell [list $a21oi $ebufn] {
    define_cell $cell -netlist cells/$cell.spice
}
discover_arcs [list $a21oi $ebufn] -jobs $jobs

# The first table of a type at the fastest index slew and the heaviest or lightest index load
proc first_point {cell type load} {
    set arcRecord [aged_sense::arc_record $cell]
    lassign [aged_sense::grid::kit_axes $cell] slews loads
    foreach spec [aged_sense::char::table_specs [dict get $arcRecord arcs]] {
        if {[dict get $spec type] eq $type} {
            return [dict merge $spec [dict create slew [lindex $slews 0] load [lindex $loads $load] bound ramp first 1]]
        }
    }
}

# One point run with a setting changed; returns the point or the error that voided it
proc run_point {cell point label setting value} {
    set saved $::aged_sense::deck::settings
    if {$setting ne ""} {
        dict set ::aged_sense::deck::settings $setting $value
    }
    set record [aged_sense::char::simulation_record $cell [aged_sense::arc_record $cell]]
    set run [aged_sense::char::arc_run $record tt [aged_sense::build_path netlist tt $cell.spice] \
        [aged_sense::build_path runs tt $cell $label] $label [list $point]]
    set outcome [dict get [aged_sense::deck::run_all [list $label [list apply {{run record} {
        aged_sense::char::simulate [list $run] $record
    }} $run $record]]] $label]
    set ::aged_sense::deck::settings $saved
    return $outcome
}

proc read_value {file name} {
    return [dict get [aged_sense::measure::read_log $file {s_p[0-9]+}] $name]
}

# The stop time of the run with the design's settings is where the output settled; an end 2 ps
# later must yield the same figure, and one 2 ps earlier must void the arc
test end-after-settling {a table transient ending 2 ps after its output settles yields a figure, 2 ps before is void} -body {
    set point [first_point $a21oi combinational end]
    set normal [run_point $a21oi $point settle-normal "" ""]
    set settled [read_value [aged_sense::build_path runs tt $a21oi settle-normal run.log] s_p1]
    set ramp [expr {[aged_sense::measure::ramp [dict get $point slew] [dict get $point input_edge]] * 1e-9}]
    set lead [expr {[aged_sense::deck::setting start] + $ramp}]
    set late [run_point $a21oi $point settle-late stop [expr {$settled + 2e-12 - $lead}]]
    set early [run_point $a21oi $point settle-early stop [expr {$settled - 2e-12 - $lead}]]
    list [lindex $normal 0] [lindex $late 0] \
        [expr {[dict get [lindex $late 1 0] delay] == [dict get [lindex $normal 1 0] delay]}] \
        [lindex $early 0] [string match "*before the output settled*" [lindex $early 1]]
} -result {ok ok 1 error 1}

# The holding current of a disable run falls to 20% at the input's 50% crossing plus the delay;
# a window ending 2 ps after that time must yield the delay, one ending 2 ps before must void it
test disable-window {a disable window 2 ps past the current's fall yields the delay, 2 ps short is void} -body {
    set point [first_point $ebufn three_state_disable 0]
    set normal [run_point $ebufn $point window-normal "" ""]
    set ramp [expr {[aged_sense::measure::ramp [dict get $point slew] [dict get $point input_edge]] * 1e-9}]
    set fall [expr {[aged_sense::measure::input_crossing_time [dict get $point input_edge] $ramp] \
        + [dict get [lindex $normal 1 0] delay] * 1e-9 - [aged_sense::deck::setting start] - $ramp}]
    set long [run_point $ebufn $point window-long disable_window [expr {$fall + 2e-12}]]
    set short [run_point $ebufn $point window-short disable_window [expr {$fall - 2e-12}]]
    list [lindex $normal 0] [expr {$fall > 0 && $fall < [aged_sense::deck::setting disable_window]}] [lindex $long 0] \
        [aged_sense::char::converged [expr {[dict get [lindex $long 1 0] delay] - [dict get [lindex $normal 1 0] delay]}] \
            [dict get [lindex $normal 1 0] delay]] \
        [lindex $short 0] [string match "*measure d_p1 (delay of *) failed*" [lindex $short 1]]
} -result {ok 1 ok 1 error 1}

cleanupTests
