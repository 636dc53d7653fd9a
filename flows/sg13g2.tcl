# Fresh sg13g2_typ library of the SG13G2 twins
#
#   tclsh flows/sg13g2.tcl ?JOBS? ?sample|CELL ...?    every twin of flows/cells.tcl, CI's sample, or the cells named

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root

set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : [aged_sense::default_jobs]}]
set started [clock milliseconds]
source [file join $root flows cells.tcl]
if {[lindex $argv 1] eq "sample"} {
    set twins $twin_sample
} elseif {[llength $argv] > 1} {
    set twins [lrange $argv 1 end]
}
set corner sg13g2_typ

foreach cell $twins {
    define_cell $cell -netlist cells/$cell.spice -mirror -kit ihp-sg13g2
}
discover_arcs $twins -jobs $jobs
char_cell $twins -corner $corner -jobs $jobs

# The held-out bench writes the exclusion list that the writer needs, and the playback bench and
# the one-stage cases and the nets of the path bench add to it
source [file join $root checks heldout.tcl]
source [file join $root checks playback.tcl]
source [file join $root checks onestage.tcl]
source [file join $root checks nets.tcl]
aged_sense::heldout::run $twins $corner $jobs
aged_sense::playback::run $twins $corner $jobs
aged_sense::onestage::print $corner [aged_sense::onestage::run $twins $corner $jobs]
aged_sense::nets::print $corner [aged_sense::nets::run $twins $corner $jobs]
write_liberty -corner $corner -out build/lib/$corner/aged_sense_$corner.lib -cells $twins

# The view holds the twins whose output carries a capacitance, which CI's sample lacks
if {[llength [lmap twin $twins {expr {[llength [aged_sense::grid::loaded_outputs $twin]] ? $twin : [continue]}}]] > 0} {
    write_liberty -corner $corner -view -out build/view/$corner/aged_sense_view_$corner.lib -cells $twins
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
aged_sense::write_dict [aged_sense::build_path checks $corner flow.tcl] "wall time of flows/sg13g2.tcl, written by the flow" \
    [dict create seconds $seconds jobs $jobs cells [list {*}$twins]]
puts [format "corner %s: %.1f s of ngspice, %.1f s wall time at %d jobs" $corner [aged_sense::deck::spent $corner] $seconds $jobs]
