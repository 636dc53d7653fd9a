# The committed one-cell sample of the tt library
#
#   tclsh flows/sample.tcl FILE

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root

write_liberty -corner tt -out [lindex $argv 0] -cells sky130_fd_sc_hd__xnor2_1
