# One table point of a cell against an arc.sp run at that point
#
#   tclsh checks/point.tcl CORNER CELL PIN OUTPUT WHEN EDGE TYPE SLEW LOAD

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}
if {[info commands ::aged_sense::heldout::judge] eq ""} {
    source [file join [file dirname [file normalize [info script]]] heldout.tcl]
}

namespace eval ::aged_sense::point {}

# The delay and transition entries of the table KEY at SLEW ns and LOAD pF outside the pin, each
# judged against a run of the point under the held-out limits
proc ::aged_sense::point::judge {corner cell key slew load} {
    ::aged_sense::kit::use_corner $corner
    set arcRecord [::aged_sense::arc_record $cell]
    set record [::aged_sense::char::simulation_record $cell $arcRecord]
    set measured [::aged_sense::read_dict [::aged_sense::build_path meas $corner $cell.tcl] measured]
    if {![dict exists $measured tables $key]} {
        error "$cell at $corner has no table [list $key]"
    }
    lassign [::aged_sense::char::table_axes $measured $key] slews loads

    # Spec of the table
    set specs [lsearch -all -inline -index 1 \
        [lmap spec [::aged_sense::char::table_specs [dict get $arcRecord arcs]] {list $spec [dict get $spec key]}] $key]
    if {[llength $specs] != 1} {
        error "$cell has [llength $specs] arcs of table [list $key], not one"
    }
    set spec [lindex $specs 0 0]

    # Run at the point
    set point [dict merge $spec [dict create slew $slew load $load first 1 \
        bound [::aged_sense::char::lighter_bound $slews $loads [dict get $measured tables $key transition] $slew $load]]]
    set tag point_[string map {. _} $slew]_[string map {. _} $load]
    set run [::aged_sense::char::arc_run $record $corner [::aged_sense::build_path netlist $corner $cell.spice] \
        [::aged_sense::build_path runs $corner $cell $tag] $tag [list $point]]
    ::aged_sense::deck::configure 1
    set outcome [dict get [::aged_sense::deck::run_all [list run [list apply {{run record} {
        ::aged_sense::char::simulate [list $run] $record
    }} $run $record]]] run]
    if {[lindex $outcome 0] ne "ok"} {
        error "$cell at $corner, [list $key] at $slew ns and $load pF: [lindex $outcome 1]"
    }

    # Table against run
    set direct [dict filter [lindex $outcome 1 0] key key slew load delay transition]
    set table [dict create key $key \
        delay [::aged_sense::table::lookup $slews $loads [dict get $measured tables $key delay] $slew $load] \
        transition [::aged_sense::table::lookup $slews $loads [dict get $measured tables $key transition] $slew $load]]
    return [::aged_sense::heldout::judge [list $direct] [list $table]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] != 9} {
        puts stderr "usage: tclsh checks/point.tcl CORNER CELL PIN OUTPUT WHEN EDGE TYPE SLEW LOAD"
        exit 2
    }
    lassign $argv corner cell pin output when edge type slew load
    set aged_sense::deck::progress 0
    set missed 0
    foreach entry [aged_sense::point::judge $corner $cell [list $pin $output $when $edge $type] $slew $load] {
        puts [format "%s %s %s at %s ns, %s pF outside: %s %.2f ps from the table, %.2f ps run, allowed %.2f ps" \
            $corner $cell [dict get $entry key] $slew $load [dict get $entry figure] [expr {[dict get $entry table] * 1000}] \
            [expr {[dict get $entry run] * 1000}] [expr {[dict get $entry allowed] * 1000}]]
        if {!([dict get $entry ratio] <= 1.0)} {
            set missed 1
        }
    }
    exit $missed
}
