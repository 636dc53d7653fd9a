# OpenSTA reads a library; every warning fails but Warning 1210 on a three_state_disable group
#
#   tclsh checks/opensta_read.tcl LIBRARY
#
# This stands in for signoff's OpenSTA item while that item is open on the disable groups
# (see signoff/pending): the design writes them with delay tables only.

proc opensta_problems {library} {
    if {![file readable $library]} {
        return [list "library not found: $library"]
    }
    set channel [open $library r]
    set lines [split [read $channel] \n]
    close $channel

    set channel [file tempfile script opensta_read.tcl]
    puts $channel "read_liberty [list [file normalize $library]]"
    puts $channel "puts \"CELLS \[llength \[get_lib_cells */*\]\]\""
    close $channel
    set status [catch {exec sta -no_splash -no_init -exit $script 2>@1} output]
    file delete $script

    set problems {}
    if {$status} {
        lappend problems "sta failed: $output"
    }
    if {![regexp {CELLS ([0-9]+)} $output -> count] || $count == 0} {
        lappend problems "OpenSTA read no cell"
    }
    foreach line [split $output \n] {
        if {![regexp {^(Warning|Error)} $line]} {
            continue
        }
        if {[regexp {^Warning 1210: .* line ([0-9]+), missing (rise|fall)_transition} $line -> number]} {
            set group [join [lrange $lines [expr {$number - 1}] [expr {$number + 3}]] " "]
            if {[regexp {timing \(\)\s*\{.*timing_type : three_state_disable ;} $group]} {
                continue
            }
        }
        lappend problems $line
    }
    return $problems
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh checks/opensta_read.tcl LIBRARY"
        exit 2
    }
    set problems [opensta_problems [lindex $argv 0]]
    foreach problem $problems {
        puts $problem
    }
    if {[llength $problems] > 0} {
        exit 1
    }
    puts "OpenSTA read [lindex $argv 0] with no warning but 1210 on disable groups"
}
