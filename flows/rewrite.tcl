# Rerun discover_arcs and write_liberty on the stored cell records and measurements
#
#   tclsh flows/rewrite.tcl ?JOBS?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]

set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : [aged_sense::default_jobs]}]
discover_arcs $cells -jobs $jobs
write_liberty -corner tt -out build/lib/tt/aged_sense_tt.lib -cells $cells
