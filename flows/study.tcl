# Delay change from fresh to 10 years, NBTI alone against both shifts, per arc class and output edge
#
#   tclsh flows/study.tcl ?JOBS|compare?
#
# The cells are characterised once more under build/study with the PMOS shift alone, from the
# NBTI inputs of the flow's own stress file, and every table is compared at the fresh grid points.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]
set cells [stateless $cells]
namespace eval ::aged_sense::study {}

proc ::aged_sense::study::median {values} {
    if {[llength $values] == 0} {
        error "no values to take a median of"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# The median change in ps and in %, and the change of largest magnitude with where it lies, of
# entries {PS PERCENT CELL KEY POINT}

proc ::aged_sense::study::summary {entries} {
    set worst {}
    foreach entry $entries {
        if {$worst eq "" || abs([lindex $entry 0]) > abs([lindex $worst 0])} {
            set worst $entry
        }
    }
    return [dict create median_ps [median [lmap entry $entries {lindex $entry 0}]] \
        median_percent [median [lmap entry $entries {lindex $entry 1}]] \
        worst_ps [lindex $worst 0] worst_at [lrange $worst 2 end]]
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

set jobs [lindex $argv 0]
if {$jobs eq ""} {
    set jobs [aged_sense::default_jobs]
}
set study [file join $root build study]

# NBTI alone, with the inputs of the both-shifts corner
set stress [aged_sense::stress::read_file tt_bti_10y]
set assumed [dict get $stress assumed]

# "compare" reads the study's measurements again without characterising
if {$jobs ne "compare"} {
    file delete -force $study
    foreach part {cells arcs models meas/tt netlist/tt} {
        file mkdir [file dirname [file join $study $part]]
        file copy [file join build $part] [file join $study $part]
    }
    set aged_sense::build $study
    set options {}
    foreach name {-prefactor -probability -phases -tref -exponent -activation -temperature -lifetime -intervals
            -ambient -rthermal -population -toggles} {
        if {[dict exists $assumed $name]} {
            lappend options $name [dict get $assumed $name]
        }
    }
    set_stress $cells {*}$options -stamps [list [list 10y [dict get $stress interval]]]
    char_cell $cells -corner tt_nbti_10y -jobs $jobs
    set aged_sense::build build
}

# Every fresh grid point of every table, grouped by arc class and output edge
set changes [dict create]
foreach cell $cells {
    set fresh [aged_sense::read_dict build/meas/tt/$cell.tcl "fresh measurements of $cell"]
    set aged [dict create \
        nbti [aged_sense::read_dict [file join $study meas tt_nbti_10y $cell.tcl] "NBTI-aged measurements of $cell"] \
        bti [aged_sense::read_dict build/meas/tt_bti_10y/$cell.tcl "NBTI- and PBTI-aged measurements of $cell"]]
    foreach arc [dict get [aged_sense::arc_record $cell] arcs] {
        foreach state [dict get $arc states] {
            foreach edge [dict get $state edges] {
                set key [aged_sense::switch::table_key $arc $state [lindex $edge 1]]
                set class "[dict get $arc type] [dict get $state sense]"
                lassign [aged_sense::char::table_axes $fresh $key] slews loads
                foreach slew $slews row [dict get $fresh tables $key delay] {
                    foreach load $loads before $row {
                        foreach shifts {nbti bti} {
                            set measured [dict get $aged $shifts]
                            lassign [aged_sense::char::table_axes $measured $key] agedSlews agedLoads
                            set i [lsearch -exact -real $agedSlews $slew]
                            set j [lsearch -exact -real $agedLoads $load]
                            if {$i < 0 || $j < 0} {
                                error "$cell [join $key " "]: the $shifts axes lack the fresh point $slew ns, $load pF"
                            }
                            set after [lindex [dict get $measured tables $key delay] $i $j]
                            dict lappend changes [list $class [lindex $edge 1] $shifts] \
                                [list [expr {($after - $before) * 1000}] [expr {($after - $before) / abs($before) * 100}] \
                                    $cell $key [list $slew $load]]
                        }
                    }
                }
            }
        }
    }
}

# Median change in ps and in %, and the largest change in ps with where it is
set summary [dict create]
puts [format "%-36s %-5s %6s  %-26s %-26s" class edge points "NBTI alone: median, worst" "both shifts: median, worst"]
foreach group [lsort -unique [lmap key [dict keys $changes] {lrange $key 0 1}]] {
    set line [format "%-36s %-5s %6d" [lindex $group 0] [lindex $group 1] [llength [dict get $changes [concat $group nbti]]]]
    foreach shifts {nbti bti} {
        set entry [aged_sense::study::summary [dict get $changes [concat $group $shifts]]]
        dict set summary $group $shifts $entry
        append line [format "  %+6.2f ps %+6.2f%% %+7.2f ps" [dict get $entry median_ps] [dict get $entry median_percent] [dict get $entry worst_ps]]
    }
    puts $line
}
aged_sense::write_dict build/checks/study.tcl \
    "delay change from fresh to 10 years with NBTI alone and with both shifts, written by flows/study.tcl" $summary
