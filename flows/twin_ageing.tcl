# Ageing of each twin arc against its sky130 counterpart after 10 years, as Results gives it
#
#   tclsh flows/twin_ageing.tcl
#
# The change is that of the delay at the middle grid point of the fresh axes of each table, from
# the fresh corner of each kit to its 10-year corner, in percent.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]

# The delay change of one table between two corners of a kit, at the middle point of its fresh axes
proc delay_change {cell fresh aged key} {
    set before [aged_sense::read_dict [aged_sense::build_path meas $fresh $cell.tcl] "measurements of $cell at $fresh"]
    set after [aged_sense::read_dict [aged_sense::build_path meas $aged $cell.tcl] "measurements of $cell at $aged"]
    lassign [aged_sense::char::table_axes $before $key] slews loads
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    set old [aged_sense::table::lookup $slews $loads [dict get $before tables $key delay] $slew $load]
    lassign [aged_sense::char::table_axes $after $key] agedSlews agedLoads
    set new [aged_sense::table::lookup $agedSlews $agedLoads [dict get $after tables $key delay] $slew $load]
    return [list [expr {100.0 * ($new - $old) / $old}] $slew $load]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    aged_sense::kit::select ihp-sg13g2
    puts [format "%-18s %-44s %9s %9s" twin table sg13g2 sky130]
    foreach twin $twins {
        set own [aged_sense::kit::own $twin]
        set cell [expr {$own ne "" ? [lindex [dict get $own twin] 1] : [string map {sg13g2_ sky130_fd_sc_hd__} $twin]}]
        set measured [aged_sense::read_dict [aged_sense::build_path meas sg13g2_typ $twin.tcl] "measurements of $twin"]
        foreach key [lsort [dict keys [dict get $measured tables]]] {
            lassign [delay_change $twin sg13g2_typ sg13g2_typ_bti_10y $key] twinChange
            lassign [delay_change $cell tt tt_bti_10y $key] skyChange
            puts [format "%-18s %-44s %+8.2f%% %+8.2f%%" $twin [join $key " "] $twinChange $skyChange]
        }
    }
}
