# ebufn_2 three-state arcs characterised on their own

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::aged_sense::build [scratch threestate]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set ebufn sky130_fd_sc_hd__ebufn_2

define_cell $ebufn -netlist cells/$ebufn.spice -mirror
discover_arcs $ebufn -jobs $jobs

# The middle index slew at the lightest and heaviest index loads of the kit
proc disable_delays {} {
    global ebufn
    set arcRecord [aged_sense::arc_record $ebufn]
    set record [aged_sense::char::simulation_record $ebufn $arcRecord]
    lassign [aged_sense::kit::cell_axes $ebufn] slews loads
    set points {}
    foreach spec [aged_sense::char::table_specs [dict get $arcRecord arcs]] {
        if {[dict get $spec type] eq "three_state_disable"} {
            foreach load [list [lindex $loads 0] [lindex $loads end]] {
                lappend points [dict merge $spec [dict create slew [lindex $slews 3] load $load bound ramp first 1]]
            }
        }
    }
    set run [aged_sense::char::arc_run $record tt [aged_sense::build_path netlist tt $ebufn.spice] \
        [aged_sense::build_path runs tt $ebufn disable_loads] disable_loads $points]
    aged_sense::deck::submit [list [lindex $run 0]]
    return [aged_sense::char::read_arc_run $run $record]
}

test disable-two-loads {the disable delay is positive and equal at the lightest and heaviest load} -body {
    set outcome [dict get [aged_sense::deck::run_all [list disable disable_delays]] disable]
    if {[lindex $outcome 0] ne "ok"} {
        error [lindex $outcome 1]
    }
    set found {}
    foreach {light heavy} [lindex $outcome 1] {
        set a [dict get $light delay]
        set b [dict get $heavy delay]
        lappend found [list [lindex [dict get $light key] 2] [expr {$a > 0 && $b > 0}] [aged_sense::char::converged [expr {$b - $a}] $a]]
    }
    set found
} -result {{A=0 1 1} {A=1 1 1}}

test disable-sense-table {disable rises for 0 to Z and falls for 1 to Z, enable by the data value} -body {
    lmap spec [aged_sense::char::table_specs [dict get [aged_sense::arc_record $ebufn] arcs]] {
        list [dict get $spec type] [aged_sense::switch::vector_text [dict get $spec side]] [dict get $spec input_edge] [dict get $spec output_edge]
    }
} -result {{combinational TE_B=0 rise rise} {combinational TE_B=0 fall fall} {three_state_enable A=0 fall fall} {three_state_enable A=1 fall rise} {three_state_disable A=0 rise rise} {three_state_disable A=1 rise fall}}

cleanupTests
