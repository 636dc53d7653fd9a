# The delay change of the 10-year corner that the die-temperature loop adds, against another build
# of the same corner at a fixed stress temperature
#
#   tclsh flows/loop_change.tcl OTHER_BUILD

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]
set cells [stateless $cells]
source [file join $root flows study.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flows/loop_change.tcl OTHER_BUILD"
    exit 2
}
set other [lindex $argv 0]

# Every fresh grid point of every table, grouped by arc class and output edge
set changes [dict create]
foreach cell $cells {
    set fresh [aged_sense::read_dict build/meas/tt/$cell.tcl "fresh measurements of $cell"]
    set looped [aged_sense::read_dict build/meas/tt_bti_10y/$cell.tcl "10-year measurements of $cell"]
    set fixed [aged_sense::read_dict [file join $other meas tt_bti_10y $cell.tcl] "10-year measurements of $cell in $other"]
    foreach arc [dict get [aged_sense::arc_record $cell] arcs] {
        foreach state [dict get $arc states] {
            foreach edge [dict get $state edges] {
                set key [aged_sense::switch::table_key $arc $state [lindex $edge 1]]
                set class "[dict get $arc type] [dict get $state sense]"
                lassign [aged_sense::char::table_axes $fresh $key] slews loads
                set values {}
                foreach measured [list $fixed $looped] {
                    lassign [aged_sense::char::table_axes $measured $key] agedSlews agedLoads
                    set table {}
                    foreach slew $slews {
                        set i [lsearch -exact -real $agedSlews $slew]
                        foreach load $loads {
                            set j [lsearch -exact -real $agedLoads $load]
                            if {$i < 0 || $j < 0} {
                                error "$cell [join $key " "]: the 10-year axes lack the fresh point $slew ns, $load pF"
                            }
                            lappend table [list $slew $load [lindex [dict get $measured tables $key delay] $i $j]]
                        }
                    }
                    lappend values $table
                }
                foreach before [lindex $values 0] after [lindex $values 1] {
                    lassign $before slew load a
                    set b [lindex $after 2]
                    dict lappend changes [list $class [lindex $edge 1]] \
                        [list [expr {($b - $a) * 1000}] [expr {($b - $a) / abs($a) * 100}] $cell $key [list $slew $load]]
                }
            }
        }
    }
}

puts [format "%-36s %-5s %6s  %s" class edge points "median, worst"]
foreach group [lsort [dict keys $changes]] {
    set entry [aged_sense::study::summary [dict get $changes $group]]
    puts [format "%-36s %-5s %6d  %+6.2f ps %+6.2f%% %+7.2f ps" [lindex $group 0] [lindex $group 1] \
        [llength [dict get $changes $group]] [dict get $entry median_ps] [dict get $entry median_percent] [dict get $entry worst_ps]]
}
