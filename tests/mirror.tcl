# Mirror of every flow netlist against the kit; exits 1 on the first difference

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
set ::aged_sense::build [file join build mirror]

source [file join $root flows cells.tcl]
foreach cell $cells {
    if {[catch {define_cell $cell -netlist cells/$cell.spice -mirror} message]} {
        puts stderr $message
        exit 1
    }
    puts "$cell mirrors the kit"
}
