# Held-out worst errors of a corner by cell and arc class, as the Results page gives them
#
#   tclsh flows/report.tcl CORNER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]
set corner [lindex $argv 0]

# The class of a table: combinational unate or non-unate, enable or disable
proc arc_class {cell key} {
    lassign $key pin output side edge type
    switch -- $type {
        three_state_enable {return enable}
        three_state_disable {return disable}
    }
    foreach arc [dict get [aged_sense::arc_record $cell] arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc output] eq $output && [dict get $arc type] eq $type} {
            return [expr {[dict get $arc sense] eq "non_unate" ? "non-unate" : "combinational unate"}]
        }
    }
    error "$cell: no arc for [join $key " "]"
}

set report [aged_sense::read_dict [aged_sense::build_path checks $corner heldout.tcl] "held-out report of $corner"]
set byClass [dict create]
puts "held-out worst by cell at $corner:"
foreach cell $cells {
    set worst ""
    dict for {key entry} [dict get $report $cell worst] {
        set class [arc_class $cell $key]
        if {![dict exists $byClass $class] || [dict get $entry ratio] > [dict get $byClass $class ratio]} {
            dict set byClass $class [dict merge $entry [dict create cell $cell]]
        }
        if {$worst eq "" || [dict get $entry ratio] > [dict get $worst ratio]} {
            set worst $entry
        }
    }
    puts [format "  %-26s %-8s %6.2f ps %5.1f%%  ratio %.2f at %s ns, %s pF, %s" $cell [dict get $worst figure] \
        [expr {[dict get $worst error] * 1000}] [expr {100.0 * [dict get $worst error] / max(abs([dict get $worst run]), 1e-12)}] \
        [dict get $worst ratio] [dict get $worst slew] [dict get $worst load] [join [dict get $worst key] " "]]
}
puts "held-out worst by arc class at $corner:"
dict for {class entry} $byClass {
    puts [format "  %-20s %-8s %6.2f ps, ratio %.2f, %s %s" $class [dict get $entry figure] \
        [expr {[dict get $entry error] * 1000}] [dict get $entry ratio] [dict get $entry cell] [join [dict get $entry key] " "]]
}
