# Shared set-up of the test files

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
set aged_sense::deck::progress 0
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

# The index of the brace that closes the group opening at or after an index
proc group_end {text open} {
    set depth 0
    foreach match [regexp -all -indices -inline -start $open {[{}]} $text] {
        set index [lindex $match 0]
        incr depth [expr {[string index $text $index] eq "\{" ? 1 : -1}]
        if {$depth == 0} {
            return $index
        }
    }
    error "the group at $open does not close"
}

# The fresh library with the timing and internal power groups of the a21oi_1 B1 arc cut out
proc cut_library {folder} {
    set text [read_text [aged_sense::mapping::library_path tt]]
    set start [string first "cell (\"sky130_fd_sc_hd__a21oi_1\")" $text]
    while {[set at [string first "related_pin : \"B1\"" $text $start]] >= 0 && $at < [string first "cell (" $text $start+10]} {
        set open [expr {max([string last "timing () \{" $text $at], [string last "internal_power () \{" $text $at])}]
        set text [string replace $text $open [group_end $text $open] ""]
    }
    return [write_text [file join $folder cut.lib] $text]
}

# A library text without one cell's group
proc drop_cell {text cell} {
    set open [string first "cell (\"$cell\")" $text]
    if {$open < 0} {
        error "no cell $cell to drop"
    }
    return [string replace $text $open [group_end $text $open] ""]
}

# The kit's arcs that a cell lacks and that signoff/pending names under its unbuilt: row of
# constraints, each as "PIN TYPE"
proc unbuilt_arcs {pending cell} {
    set named {}
    foreach line [split $pending \n] {
        if {[regexp "^unbuilt:constraints:$cell\\s+.*?: (.*)$" $line -> list]} {
            foreach item [split [string map {" and " ", "} $list] ,] {
                lappend named [string trim $item]
            }
        }
    }
    return $named
}
