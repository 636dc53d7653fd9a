# Fresh tt library of the cell set
#
#   tclsh flows/fresh.tcl ?JOBS?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root

set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : [aged_sense::default_jobs]}]
set started [clock milliseconds]
source [file join $root flows cells.tcl]

foreach cell $cells {
    define_cell $cell -netlist cells/$cell.spice -mirror
}
discover_arcs $cells -jobs $jobs
char_cell $cells -corner tt -jobs $jobs

# The held-out bench writes the exclusion list that the writer needs, and the playback bench and
# the one-stage cases and the nets of the path bench add to it
source [file join $root checks heldout.tcl]
source [file join $root checks playback.tcl]
source [file join $root checks onestage.tcl]
source [file join $root checks nets.tcl]
aged_sense::heldout::run $cells tt $jobs
aged_sense::playback::run $cells tt $jobs
aged_sense::onestage::print tt [aged_sense::onestage::run $cells tt $jobs]
aged_sense::nets::print tt [aged_sense::nets::run $cells tt $jobs]
write_liberty -corner tt -out build/lib/tt/aged_sense_tt.lib
write_liberty -corner tt -view -out build/view/tt/aged_sense_view_tt.lib
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
aged_sense::write_dict [aged_sense::build_path checks tt flow.tcl] "wall time of flows/fresh.tcl, written by the flow" \
    [dict create seconds $seconds jobs $jobs]
puts [format "corner tt: %.1f s of ngspice, %.1f s wall time at %d jobs" [aged_sense::deck::spent tt] $seconds $jobs]
write_liberty -corner tt -out build/lib/sample/aged_sense_tt_xnor2_1.lib -cells sky130_fd_sc_hd__xnor2_1
