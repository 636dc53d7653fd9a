# Budget of a characterised corner: runs, transients and ngspice time of every run folder
#
#   tclsh flows/budget.tcl ?CORNER?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]
set corner [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt"}]
aged_sense::kit::use_corner $corner
set cells [built_cells $corner]

# Model load: one run of the arc deck with an operating point alone
set record [aged_sense::cell_record [lindex $cells 0]]
set folder [file join build budget load]
aged_sense::deck::prepare $folder [aged_sense::deck::fill arc.sp [aged_sense::deck::cell_mapping $record $corner \
    [aged_sense::build_path netlist $corner [lindex $cells 0].spice] load "" [list @POINTS@ op]]]
set started [clock milliseconds]
exec ngspice -b [file join $folder deck.sp] >[file join $folder run.log] 2>@1
set load [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "model load: %.2f s" $load]

# Run folders below a folder: those holding a deck and the wall time of its process
proc run_folders {folder} {
    set found {}
    if {[file exists [file join $folder seconds]]} {
        lappend found $folder
    }
    foreach inner [lsort [glob -nocomplain -types d -directory $folder *]] {
        lappend found {*}[run_folders $inner]
    }
    return $found
}

puts [format "%-26s %5s %10s %9s %12s %11s" cell runs transients seconds "s/transient" "load share"]
set total 0.0
set totalRuns 0
foreach cell $cells {
    set runs 0
    set points 0
    set seconds 0.0
    foreach run [run_folders [aged_sense::build_path runs $corner $cell]] {
        incr runs
        incr points [regexp -all -line {^\* p[0-9]+:} [aged_sense::read_text [file join $run deck.sp] deck]]
        set seconds [expr {$seconds + [string trim [aged_sense::read_text [file join $run seconds] "wall time"]]}]
    }
    set total [expr {$total + $seconds}]
    incr totalRuns $runs
    puts [format "%-26s %5d %10d %9.1f %12.3f %10.1f%%" $cell $runs $points $seconds \
        [expr {($seconds - $runs * $load) / max($points, 1)}] [expr {100.0 * $runs * $load / max($seconds, 1e-9)}]]
}
puts [format "%-26s %5d %10s %9.1f %12s %10.1f%%" all $totalRuns "" $total "" [expr {100.0 * $totalRuns * $load / max($total, 1e-9)}]]

# The flow's own wall time, where the flow recorded it
set flowFile [aged_sense::build_path checks $corner flow.tcl]
if {[file readable $flowFile]} {
    set flow [aged_sense::read_dict $flowFile "flow wall time"]
    puts [format "flow: %.0f s wall on %d jobs, wall times jobs over ngspice time %.2f" [dict get $flow seconds] [dict get $flow jobs] \
        [expr {[dict get $flow seconds] * [dict get $flow jobs] / $total}]]
}
