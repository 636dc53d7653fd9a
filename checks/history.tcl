# History bench: every enable grid point again, after the data input switched while the driver was off
#
#   tclsh checks/history.tcl CORNER ?JOBS?

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}

namespace eval ::aged_sense::history {
    # The data input's ramp ends this long before the enable input's ramp starts, as in signoff's
    # enable deck
    variable gap 2.5e-9
}

# Cells of a list whose arcs include an enable arc

proc ::aged_sense::history::three_state_cells {names} {
    return [lmap name $names {
        set types [lmap arc [dict get [::aged_sense::arc_record $name] arcs] {dict get $arc type}]
        if {"three_state_enable" ni $types} continue
        set name
    }]
}

# Every grid point of the enable tables with the lead-in, each carrying the table's own values
# there as its rest values

proc ::aged_sense::history::points {arcRecord measured} {
    variable gap
    set points {}
    foreach spec [::aged_sense::char::table_specs [dict get $arcRecord arcs]] {
        if {[dict get $spec type] ne "three_state_enable"} {
            continue
        }
        set key [dict get $spec key]
        lassign [::aged_sense::char::table_axes $measured $key] slews loads
        set table [dict get $measured tables $key]
        foreach slew $slews delays [dict get $table delay] transitions [dict get $table transition] {
            set ramp [expr {[::aged_sense::measure::ramp $slew [dict get $spec input_edge]] * 1e-9}]
            foreach load $loads delay $delays transition $transitions {
                lappend points [dict merge $spec [dict create slew $slew load $load first 0 lead [expr {$ramp + $gap}] \
                    bound [::aged_sense::char::lighter_bound $slews $loads [dict get $table transition] $slew $load] \
                    rest [dict create delay $delay transition $transition]]]
            }
        }
    }
    return $points
}

# Each point's history values, its rest values and their differences, in ns

proc ::aged_sense::history::differences {directs} {
    return [lmap direct $directs {
        set rest [dict get $direct rest]
        dict create key [dict get $direct key] slew [dict get $direct slew] load [dict get $direct load] \
            rest_delay [dict get $rest delay] history_delay [dict get $direct delay] \
            rest_transition [dict get $rest transition] history_transition [dict get $direct transition] \
            delay [expr {[dict get $direct delay] - [dict get $rest delay]}] \
            transition [expr {[dict get $direct transition] - [dict get $rest transition]}]
    }]
}

# The entry whose difference of a figure is largest in size

proc ::aged_sense::history::largest {entries figure} {
    if {[llength $entries] == 0} {
        error "no history point to find the largest $figure difference in"
    }
    set sized [lmap entry $entries {dict set entry ratio [expr {abs([dict get $entry $figure])}]}]
    return [dict remove [::aged_sense::worst_entry $sized] ratio]
}

# Bench of one cell inside the pool: one run per enable table

proc ::aged_sense::history::cell {name corner} {
    set arcRecord [::aged_sense::arc_record $name]
    set record [::aged_sense::char::simulation_record $name $arcRecord]
    set measured [::aged_sense::read_dict [::aged_sense::build_path meas $corner $name.tcl] \
        "measurements of $name at corner $corner (run char_cell first)"]
    set runs [::aged_sense::char::arc_runs $record $corner [::aged_sense::build_path netlist $corner $name.spice] \
        [::aged_sense::build_path runs $corner $name] history [points $arcRecord $measured] table]
    set entries [differences [::aged_sense::char::simulate $runs $record]]
    return [dict create entries $entries delay [largest $entries delay] transition [largest $entries transition]]
}

# The bench over the three-state cells of a list; writes its report under the corner's checks

proc ::aged_sense::history::run {names corner jobs} {
    ::aged_sense::use_corner $corner $names
    set names [three_state_cells $names]
    if {[llength $names] == 0} {
        error "history bench at corner $corner: no three-state cell to run"
    }
    ::aged_sense::deck::configure $jobs
    set report [::aged_sense::run_cells "history bench at corner $corner" $names \
        [list apply {{corner name} {::aged_sense::history::cell $name $corner}} $corner]]
    ::aged_sense::write_dict [::aged_sense::build_path checks $corner history.tcl] \
        "enable grid points after the data input switched while the driver was off, against the tables, written by checks/history.tcl" $report
    return $report
}

proc ::aged_sense::history::print {corner report} {
    dict for {name value} $report {
        foreach figure {delay transition} {
            set entry [dict get $value $figure]
            puts [format "history %s %s: %s %+.2f ps at %s, %s ns, %s pF outside (%.2f ps from rest, %.2f ps after the data switched)" \
                $corner $name $figure [expr {[dict get $entry $figure] * 1000}] [lrange [dict get $entry key] 2 3] \
                [dict get $entry slew] [dict get $entry load] [expr {[dict get $entry rest_$figure] * 1000}] \
                [expr {[dict get $entry history_$figure] * 1000}]]
        }
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    source [file join $root flows cells.tcl]
    lassign [aged_sense::corner_arguments checks/history.tcl $argv] corner jobs
    set aged_sense::deck::progress 0
    aged_sense::history::print $corner [aged_sense::history::run [built_cells $corner] $corner $jobs]
}
