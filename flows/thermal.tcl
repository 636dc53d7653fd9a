# The die-temperature loop of the default flow again at other ambient temperatures, for the plot
#
#   tclsh flows/thermal.tcl AMBIENT ?AMBIENT ...?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]
set cells [stateless $cells]

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh flows/thermal.tcl AMBIENT ?AMBIENT ...?"
    exit 2
}

# The inputs of the 10-year corner, with only the ambient temperature changed
set stress [aged_sense::stress::read_file tt_bti_10y]
set assumed [dict get $stress assumed]
if {![dict exists $stress loop]} {
    puts stderr "the 10-year stress file holds no die-temperature loop"
    exit 1
}
foreach ambient $argv {
    set folder [file join build thermal $ambient]
    file delete -force $folder
    foreach part {cells arcs models meas/tt netlist/tt} {
        file mkdir [file dirname [file join $folder $part]]
        file copy [file join build $part] [file join $folder $part]
    }
    set aged_sense::build $folder
    set_stress $cells {*}[dict replace $assumed -ambient $ambient -stamps [list [list 10y [dict get $stress interval]]]]
    set loop [dict get [aged_sense::stress::read_file tt_bti_10y] loop]
    set lines [list "interval,years,temperature_c,static_w,dynamic_w"]
    foreach entry [dict get $loop intervals] {
        lassign $entry interval seconds temperature static dynamic
        lappend lines [join [list $interval [format %.6g [expr {$seconds / $aged_sense::stress::year}]] $temperature $static $dynamic] ,]
    }
    aged_sense::write_file [file join $folder loop.csv] [join $lines \n]\n
    puts "ambient $ambient C: hottest interval [dict get $loop hottest], written to [file join $folder loop.csv]"
    set aged_sense::build build
}
