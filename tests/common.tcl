# Shared set-up of the test files

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
set cases [file join $root tests cases]
source [file join $root flows cells.tcl]
set flowCells $cells

# A scratch build folder for tests that write, so the flow's build stays as the flow left it
proc scratch {name} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Error message of a script, or a note that it did not fail
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# The fresh library with the timing groups of the a21oi_1 B1 arc cut out
proc cut_library {folder} {
    set text [read_text [aged_sense::mapping::library_path tt]]
    set start [string first "cell (\"sky130_fd_sc_hd__a21oi_1\")" $text]
    while {[set at [string first "related_pin : \"B1\"" $text $start]] >= 0 && $at < [string first "cell (" $text $start+10]} {
        set open [string last "timing () \{" $text $at]
        set depth 0
        foreach match [regexp -all -indices -inline -start $open {[{}]} $text] {
            set index [lindex $match 0]
            incr depth [expr {[string index $text $index] eq "\{" ? 1 : -1}]
            if {$depth == 0} {
                break
            }
        }
        set text [string replace $text $open $index ""]
    }
    return [write_text [file join $folder cut.lib] $text]
}
