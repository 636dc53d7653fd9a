# Final axes, cell judge and held-out worst of every arc of a corner, as the Results page gives them
#
#   tclsh flows/report.tcl CORNER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]
set corner [lindex $argv 0]
if {$corner eq ""} {
    puts stderr "usage: tclsh flows/report.tcl CORNER"
    exit 2
}

aged_sense::kit::use_corner $corner
set cells [built_cells $corner]
set report [aged_sense::read_dict [aged_sense::build_path checks $corner heldout.tcl] "held-out report of $corner"]
set excluded [aged_sense::read_dict [aged_sense::build_path checks $corner excluded.tcl] "exclusion list of $corner"]
puts [format "%-10s %-30s %7s %-28s %6s %6s %6s  %s" cell arc axes stop judge third centre written]
foreach cell $cells {
    set measured [aged_sense::read_dict [aged_sense::build_path meas $corner $cell.tcl] "measurements of $cell"]
    set leftOut [expr {[dict exists $excluded $cell] ? [lmap entry [dict get $excluded $cell] {lrange $entry 0 2}] : {}}]
    dict for {arc axes} [dict get $measured axes] {
        set refinement [dict get $measured refinement $arc]

        # Worst held-out share of the arc's tables at each place
        set worst [dict create third 0.0 centre 0.0]
        foreach place {third centre} {
            dict for {key entry} [dict get $report $cell places $place] {
                lassign $key pin output side edge type
                if {"$pin-$output-$type" eq $arc && [dict get $entry ratio] > [dict get $worst $place]} {
                    dict set worst $place [dict get $entry ratio]
                }
            }
        }
        lassign [split $arc -] pin output type
        puts [format "%-10s %-30s %3dx%-3d %-28s %6.2f %6.2f %6.2f  %s" [regsub {^(.*__|sg13g2_)} $cell ""] $arc \
            [llength [dict get $axes slews]] [llength [dict get $axes loads]] [dict get $refinement stop] \
            [dict get $refinement judge share] [dict get $worst third] [dict get $worst centre] \
            [expr {[list $pin $output $type] in $leftOut ? "left out" : "yes"}]]
    }
}
