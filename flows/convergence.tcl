# Convergence test of the flow cells at chosen step share and reltol
#
#   tclsh flows/convergence.tcl ?SHARE RELTOL? ?JOBS?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]

lassign $argv share reltol jobs
if {$share ne ""} {
    dict set ::aged_sense::deck::settings step_share $share
    dict set ::aged_sense::deck::settings reltol $reltol
}
if {$jobs eq ""} {
    set jobs [aged_sense::default_jobs]
}
set label "share [aged_sense::deck::setting step_share], reltol [aged_sense::deck::setting reltol]"
set ::aged_sense::build [file join build convergence [string map {" " "" , _} $label]]

foreach cell $cells {
    define_cell $cell -netlist cells/$cell.spice -mirror
    discover_arcs $cell
}
set moves [aged_sense::check_convergence $cells -corner tt -jobs $jobs]

# Worst move as a share of its allowance
set worst ""
set ratio 0.0
dict for {cell list} $moves {
    foreach move $list {
        set allowed [expr {max([aged_sense::char::limit convergence_floor], [aged_sense::char::limit convergence_share] * abs([dict get $move halved]))}]
        if {[dict get $move move] / $allowed > $ratio} {
            set ratio [expr {[dict get $move move] / $allowed}]
            set worst [dict merge $move [dict create cell $cell]]
        }
    }
}
puts [format "%s: worst move %.3f ps (%.2f of its allowance), %s %s %s at slew %s ns, load %s pF" $label \
    [expr {[dict get $worst move] * 1000}] $ratio [dict get $worst cell] [join [dict get $worst key] " "] \
    [dict get $worst field] [dict get $worst slew] [dict get $worst load]]
