# Budget of a characterised corner: runs, transients and their cost, from the measurement files
#
#   tclsh flows/budget.tcl ?CORNER?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]
set corner [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt"}]

# Model load: one run of the arc deck with an operating point alone
set record [aged_sense::cell_record [lindex $cells 0]]
set folder [file join build budget load]
aged_sense::deck::prepare $folder [aged_sense::deck::fill arc.sp [aged_sense::deck::cell_mapping $record $corner \
    [aged_sense::build_path netlist $corner [lindex $cells 0].spice] load "" [list @POINTS@ op]]]
set started [clock milliseconds]
exec ngspice -b [file join $folder deck.sp] >[file join $folder run.log] 2>@1
set load [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "model load: %.1f s" $load]

puts [format "%-26s %5s %10s %9s %12s" cell runs transients seconds "s/transient"]
foreach cell $cells {
    set measured [aged_sense::read_dict [aged_sense::build_path meas $corner $cell.tcl] "measurements of $cell"]
    set runs 0
    set points 0
    set seconds 0.0
    foreach run [dict get $measured runs] {
        incr runs
        incr points [dict get $run points]
        set seconds [expr {$seconds + [dict get $run seconds]}]
    }
    puts [format "%-26s %5d %10d %9.1f %12.3f" $cell $runs $points $seconds [expr {($seconds - $runs * $load) / $points}]]
}
