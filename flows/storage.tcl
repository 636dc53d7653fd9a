# The storage cells that make signoff-all adds to the tt library, with every bench of the corner again
#
#   tclsh flows/storage.tcl ?JOBS?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]
source [file join $root checks heldout.tcl]
source [file join $root checks playback.tcl]
source [file join $root checks onestage.tcl]
source [file join $root checks nets.tcl]

set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : [aged_sense::default_jobs]}]
set started [clock milliseconds]
foreach cell $signoff_storage {
    define_cell $cell -netlist cells/$cell.spice -mirror
}
discover_arcs $signoff_storage -jobs $jobs
char_cell $signoff_storage -corner tt -jobs $jobs

# The exclusion list of the corner is written anew by the held-out bench, so every cell runs the
# benches again before the library is written once more
set all [concat $cells $signoff_storage]
aged_sense::heldout::run $all tt $jobs
aged_sense::playback::run $all tt $jobs
aged_sense::onestage::print tt [aged_sense::onestage::run $all tt $jobs]
aged_sense::nets::print tt [aged_sense::nets::run $all tt $jobs]
write_liberty -corner tt -out build/lib/tt/aged_sense_tt.lib -cells $all
write_liberty -corner tt -view -out build/view/tt/aged_sense_view_tt.lib -cells $all
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
aged_sense::write_dict [aged_sense::build_path checks tt storage.tcl] "wall time of flows/storage.tcl, written by the flow" \
    [dict create seconds $seconds jobs $jobs cells $signoff_storage]
puts [format "storage cells at tt: %.1f s of ngspice, %.1f s wall time at %d jobs" [aged_sense::deck::spent tt] $seconds $jobs]
