# Held-out bench: tables against direct runs at points that refinement never used
#
#   tclsh checks/heldout.tcl CORNER ?JOBS?

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}

namespace eval ::aged_sense::heldout {
    variable limits {
        share 0.05
        floor 0.002
    }
}

proc ::aged_sense::heldout::limit {name} {
    variable limits
    return [dict get $limits $name]
}

# One third of an interval in log space

proc ::aged_sense::heldout::third {low high} {
    return [format %.4g [expr {exp(log($low) + (log($high) - log($low)) / 3.0)}]]
}

# The arithmetic centre of an interval, where the error of bilinear interpolation peaks

proc ::aged_sense::heldout::centre {low high} {
    return [format %.4g [expr {($low + $high) / 2.0}]]
}

# Held-out positions of one axis in its first, middle and last interval: at one third in log
# space, or at the centre

proc ::aged_sense::heldout::positions {axis {place third}} {
    set last [expr {[llength $axis] - 2}]
    set positions {}
    foreach interval [lsort -unique -integer [list 0 [expr {$last / 2}] $last]] {
        lappend positions [$place [lindex $axis $interval] [lindex $axis [expr {$interval + 1}]]]
    }
    return $positions
}

# The figures judged at a held-out point: the ECSM crossings and the 20% to 80% time they
# imply, or the delay and transition of a disable arc

proc ::aged_sense::heldout::figures {values} {
    if {![dict exists $values crossings]} {
        return [dict filter $values key delay transition]
    }
    set result [dict create]
    foreach level $::aged_sense::measure::ecsm_levels value [dict get $values crossings] {
        dict set result ecsm[expr {round($level * 100)}] $value
    }
    dict set result span2080 [expr {[dict get $result ecsm80] - [dict get $result ecsm20]}]
    return $result
}

# Interpolated figures of a table at one point

proc ::aged_sense::heldout::interpolated {measured key slew load} {
    lassign [::aged_sense::char::table_axes $measured $key] slews loads
    set table [dict get $measured tables $key]
    set values [dict create delay [::aged_sense::table::lookup $slews $loads [dict get $table delay] $slew $load]]
    if {![dict exists $table crossings]} {
        dict set values transition [::aged_sense::table::lookup $slews $loads [dict get $table transition] $slew $load]
    } else {
        set crossings {}
        for {set level 0} {$level < [llength $::aged_sense::measure::ecsm_levels]} {incr level} {
            set rows [lmap row [dict get $table crossings] {lmap entry $row {lindex $entry $level}}]
            lappend crossings [::aged_sense::table::lookup $slews $loads $rows $slew $load]
        }
        dict set values crossings $crossings
    }
    return $values
}

# Errors of direct runs against interpolated values; returns one entry a figure, the worst
# of each table first in its list

proc ::aged_sense::heldout::judge {directs interpolations} {
    set share [limit share]
    set floor [limit floor]
    set entries {}
    foreach direct $directs interpolation $interpolations {
        set expected [figures $interpolation]
        dict for {figure value} [figures $direct] {
            set table [dict get $expected $figure]
            set error [expr {abs($table - $value)}]
            set allowed [expr {max($share * abs($value), $floor)}]
            set entry [dict create key [dict get $direct key] slew [dict get $direct slew] load [dict get $direct load] \
                figure $figure table $table run $value error $error allowed $allowed ratio [expr {$error / $allowed}]]
            if {[dict exists $direct place]} {
                dict set entry place [dict get $direct place]
            }
            lappend entries $entry
        }
    }
    return $entries
}

# The worst entry of each table, by ratio to its allowance

proc ::aged_sense::heldout::worst {entries} {
    set worst [dict create]
    foreach entry $entries {
        set key [dict get $entry key]
        if {![dict exists $worst $key] || [dict get $entry ratio] > [dict get $worst $key ratio]} {
            dict set worst $key $entry
        }
    }
    return $worst
}

# Bench of one cell inside the pool: a run of every table at the held-out points, at one third
# of the kit's intervals and at their centres

proc ::aged_sense::heldout::cell {name corner} {
    set arcRecord [::aged_sense::arc_record $name]
    set record [::aged_sense::char::simulation_record $name $arcRecord]
    set measured [::aged_sense::read_dict [::aged_sense::build_path meas $corner $name.tcl] \
        "measurements of $name at corner $corner (run char_cell first)"]
    lassign [::aged_sense::grid::kit_axes $name] kitSlews kitLoads
    set points {}
    set interpolations {}
    foreach spec [::aged_sense::char::table_specs [dict get $arcRecord arcs]] {
        set key [dict get $spec key]
        lassign [::aged_sense::char::table_axes $measured $key] slews loads
        set edges [dict get $measured tables $key transition]
        foreach place {third centre} {
            foreach slew [positions $kitSlews $place] {
                foreach load [positions $kitLoads $place] {
                    lappend points [dict merge $spec [dict create slew $slew load $load place $place first 0 \
                        bound [::aged_sense::char::lighter_bound $slews $loads $edges $slew $load]]]
                    lappend interpolations [dict merge [dict create key $key] [interpolated $measured $key $slew $load]]
                }
            }
        }
    }
    set netlist [::aged_sense::build_path netlist $corner $name.spice]
    set runs [::aged_sense::char::arc_runs $record $corner $netlist [::aged_sense::build_path runs $corner $name] heldout $points]
    set directs [::aged_sense::char::simulate $runs $record]
    set entries [judge $directs $interpolations]
    set places [dict create]
    foreach place {third centre} {
        dict set places $place [worst [lmap entry $entries {
            if {[dict get $entry place] ne $place} continue
            set entry
        }]]
    }
    return [dict create directs [lmap direct $directs {dict filter $direct key key slew load place delay transition crossings}] \
        worst [worst $entries] places $places judge [dict map {arc refinement} [dict get $measured refinement] {
            dict get $refinement judge
        }]]
}

# Arcs whose tables miss at a held-out point, each {pin output type figure error heldout}

proc ::aged_sense::heldout::exclusions {worst} {
    set excluded {}
    dict for {key entry} $worst {
        if {[dict get $entry ratio] > 1.0} {
            lassign $key pin output side edge type
            set where [expr {[dict exists $entry place] ? " at the [dict get $entry place] point" : ""}]
            lappend excluded [list $pin $output $type [dict get $entry figure] \
                [format "%.2f ps (%.1f%%)%s at %s, %s ns, %s pF" [expr {[dict get $entry error] * 1000}] \
                    [expr {100.0 * [dict get $entry error] / max(abs([dict get $entry run]), 1e-12)}] $where $side \
                    [dict get $entry slew] [dict get $entry load]] heldout]
        }
    }
    return $excluded
}

# Arcs whose final grid misses the cell judge, each {pin output type figure error grid}

proc ::aged_sense::heldout::grid_exclusions {judges} {
    set excluded {}
    dict for {arc judge} $judges {
        if {[dict get $judge share] > 1.0} {
            lassign [dict get $judge key] pin output side edge type
            set state [expr {$side eq "" ? "" : " with $side"}]
            lappend excluded [list $pin $output $type [dict get $judge field] \
                [format "%.2f of the bound summed over slew interval %d and load interval %d%s" [dict get $judge share] \
                    [dict get $judge slew_interval] [dict get $judge load_interval] $state] grid]
        }
    }
    return $excluded
}

# The bench over several cells; writes the report and the exclusion list of the corner, which
# also leaves out the arcs whose final grid misses the cell judge

proc ::aged_sense::heldout::run {names corner jobs} {
    ::aged_sense::use_corner $corner $names
    ::aged_sense::deck::configure $jobs
    set report [::aged_sense::run_cells "held-out bench at corner $corner" $names \
        [list apply {{corner name} {::aged_sense::heldout::cell $name $corner}} $corner]]
    set excluded [dict create]
    dict for {name value} $report {
        set misses [exclusions [dict get $value worst]]
        foreach miss [grid_exclusions [dict get $value judge]] {
            if {[lrange $miss 0 2] ni [lmap entry $misses {lrange $entry 0 2}]} {
                lappend misses $miss
            }
        }
        if {[llength $misses] > 0} {
            dict set excluded $name $misses
        }
    }
    ::aged_sense::write_dict [::aged_sense::build_path checks $corner heldout.tcl] \
        "held-out bench at corner $corner, written by checks/heldout.tcl" $report
    ::aged_sense::write_dict [::aged_sense::build_path checks $corner excluded.tcl] \
        "arcs left out at corner $corner for a held-out or grid miss, written by checks/heldout.tcl" $excluded
    return $excluded
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    source [file join $root flows cells.tcl]
    lassign [aged_sense::corner_arguments checks/heldout.tcl $argv] corner jobs
    set cells [built_cells $corner]
    set excluded [aged_sense::heldout::run $cells $corner $jobs]
    dict for {name misses} $excluded {
        puts "held-out miss, left out: $name $misses"
    }
}
