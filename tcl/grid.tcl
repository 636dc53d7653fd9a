# Axes per arc: refinement probes, the midpoints they add and the cell judge of the final grid

namespace eval ::aged_sense::grid {
    variable limits {
        passes 6
        axis_points 20
        aged_extra 4
        aged_points 24
        probe_share 0.025
        probe_floor 0.001
        judge_share 0.05
        judge_floor 0.002
    }
}

proc ::aged_sense::grid::limit {name} {
    variable limits
    return [dict get $limits $name]
}

# Outputs of a cell that carry a capacitance of their own: its three-state outputs

proc ::aged_sense::grid::loaded_outputs {name {arcRecord ""}} {
    if {$arcRecord eq ""} {
        set arcRecord [::aged_sense::arc_record $name]
    }
    return [dict keys [dict get $arcRecord three_state]]
}

# The kit's grid of a cell on the capacitors we run: the union of its rise and fall index points,
# the loads of an output that carries a capacitance less that edge's capacitance, since the kit
# indexes such an output by the total net capacitance; arcRecord: the cell's arcs where they are
# not written yet

proc ::aged_sense::grid::kit_axes {name {arcRecord ""}} {
    set outputs [loaded_outputs $name $arcRecord]
    if {[llength $outputs] > 1} {
        error "$name has [llength $outputs] outputs with a capacitance of their own; one is supported"
    }
    set edges [::aged_sense::kit::edge_axes $name]
    set own [dict create rise 0.0 fall 0.0]
    foreach edge {rise fall} {
        if {[llength $outputs] == 1} {
            dict set own $edge [::aged_sense::kit::pin_capacitance $name [lindex $outputs 0] $edge]
        }
    }
    set slews [lsort -real -unique [concat [lindex [dict get $edges rise] 0] [lindex [dict get $edges fall] 0]]]
    set loads [dict map {edge axes} $edges {lindex $axes 1}]
    return [list $slews [external_loads $name $loads $own]]
}

# External capacitors from the index points of each edge less that edge's own capacitance,
# subtracted before the edges are joined; a point with nothing subtracted keeps its value
#
# edges: {rise LOADS fall LOADS}; own: {rise C fall C}, all in pF

proc ::aged_sense::grid::external_loads {name edges own} {
    set points {}
    foreach edge {rise fall} {
        foreach load [dict get $edges $edge] {
            if {[dict get $own $edge] == 0} {
                lappend points $load
                continue
            }
            set external [expr {$load - [dict get $own $edge]}]
            if {$external <= 0} {
                error [format "%s: the kit's %s index point %.7g pF less the pin's own %s capacitance %.7g pF leaves %.4g pF, which is no external capacitor" \
                    $name $edge $load $edge [dict get $own $edge] $external]
            }
            lappend points [format %.6g $external]
        }
    }
    return [lsort -real -unique $points]
}

# Starting axes of an arc with the largest count each may reach: the kit's grid at the fresh
# corner, and at an aged corner the arc's fresh axes with room for a few more points

proc ::aged_sense::grid::start {name corner arc} {
    set fresh [::aged_sense::kit::get corner]
    if {$corner eq $fresh} {
        lassign [kit_axes $name] slews loads
        set cap [limit axis_points]
        return [list $slews $loads $cap $cap]
    }
    set fresh [::aged_sense::read_dict [::aged_sense::build_path meas $fresh $name.tcl] \
        "fresh measurements of $name, whose axes corner $corner starts from (characterise $fresh first)"]
    if {![dict exists $fresh axes $arc]} {
        error "fresh measurements of $name hold no axes for arc $arc"
    }
    set slews [dict get $fresh axes $arc slews]
    set loads [dict get $fresh axes $arc loads]
    return [list $slews $loads [aged_cap [llength $slews]] [aged_cap [llength $loads]]]
}

proc ::aged_sense::grid::aged_cap {count} {
    return [expr {min($count + [limit aged_extra], [limit aged_points])}]
}

# Probe points: each interval's arithmetic midpoint along the first, middle and last line of the
# other axis, or along every line of it for the final judge

proc ::aged_sense::grid::probe_points {specs measured slews loads {lines three}} {
    set points {}
    if {$lines eq "every"} {
        set loadLines $loads
        set slewLines $slews
    } else {
        set loadLines [lsort -unique -real [list [lindex $loads 0] [lindex $loads [expr {[llength $loads] / 2}]] [lindex $loads end]]]
        set slewLines [lsort -unique -real [list [lindex $slews 0] [lindex $slews [expr {[llength $slews] / 2}]] [lindex $slews end]]]
    }
    foreach spec $specs {
        set edges [::aged_sense::char::grid_table $measured [dict get $spec key] $slews $loads transition]
        for {set k 0} {$k < [llength $slews] - 1} {incr k} {
            set slew [midpoint $slews $k]
            foreach load $loadLines {
                lappend points [dict merge $spec [dict create slew $slew load $load axis slew interval $k \
                    bound [::aged_sense::char::lighter_bound $slews $loads $edges $slew $load]]]
            }
        }
        for {set k 0} {$k < [llength $loads] - 1} {incr k} {
            set load [midpoint $loads $k]
            foreach slew $slewLines {
                lappend points [dict merge $spec [dict create slew $slew load $load axis load interval $k \
                    bound [::aged_sense::char::lighter_bound $slews $loads $edges $slew $load]]]
            }
        }
    }
    return $points
}

proc ::aged_sense::grid::midpoint {axis interval} {
    return [expr {([lindex $axis $interval] + [lindex $axis [expr {$interval + 1}]]) / 2.0}]
}

# Errors of probes against the tables, one entry a probe and figure

proc ::aged_sense::grid::errors {results measured slews loads} {
    set grids [dict create]
    set entries {}
    foreach point $results {
        set key [dict get $point key]
        dict for {field run} [::aged_sense::char::figures $point] {
            if {![dict exists $grids $key $field]} {
                dict set grids $key $field [::aged_sense::char::figure_table $measured $key $slews $loads $field]
            }
            set table [::aged_sense::table::lookup $slews $loads [dict get $grids $key $field] \
                [dict get $point slew] [dict get $point load]]
            lappend entries [dict create key $key field $field slew [dict get $point slew] load [dict get $point load] \
                axis [dict get $point axis] interval [dict get $point interval] table $table run $run \
                error [expr {abs($table - $run)}]]
        }
    }
    return $entries
}

# An error as a share of its allowance, the larger of a share of the run and a floor

proc ::aged_sense::grid::share {entry share floor} {
    return [expr {[dict get $entry error] / max($share * abs([dict get $entry run]), $floor)}]
}

# Midpoints to add where probes miss the refinement bound: per axis the intervals whose worst
# miss is largest against its allowance come first, as many as the axis has room for. A miss
# that finds its axis full splits instead the intervals of the other axis that border its line,
# ranked with that axis's own misses and within its room. Returns {slew ADDED load ADDED worst
# ENTRY split AXIS} with the worst entry of the pass and its share, and the axis of the splits
# that stood in for a full one.
#
# caps: the largest point count of the slew and the load axis

proc ::aged_sense::grid::refine {entries slews loads caps} {
    set axes [dict create slew $slews load $loads]
    set other [dict create slew load load slew]
    set worst {}
    set wanted [dict create slew {} load {}]
    set crossing [dict create]
    foreach entry $entries {
        set value [share $entry [limit probe_share] [limit probe_floor]]
        if {$worst eq "" || $value > [dict get $worst share]} {
            set worst [dict merge $entry [dict create share $value]]
        }
        if {$value <= 1.0} {
            continue
        }
        set axis [dict get $entry axis]
        set interval [dict get $entry interval]
        keep_largest wanted $axis $interval $value

        # The other axis's intervals that border the grid cells of this probe's line
        set otherAxis [dict get $other $axis]
        foreach bordering [bordering [dict get $axes $otherAxis] [dict get $entry $otherAxis]] {
            keep_largest crossing [list $axis $interval] $bordering $value
        }
    }

    set result [dict create worst $worst split {}]
    set left [dict create]
    set overflow [dict create slew {} load {}]
    foreach axis {slew load} cap $caps {
        set room [expr {$cap - [llength [dict get $axes $axis]]}]
        set chosen {}
        foreach {interval value} [lsort -stride 2 -index 1 -real -decreasing [dict get $wanted $axis]] {
            if {[llength $chosen] < $room} {
                lappend chosen $interval
            } else {
                if {![dict exists $crossing [list $axis $interval]]} {
                    continue
                }
                dict for {bordering share} [dict get $crossing [list $axis $interval]] {
                    keep_largest overflow [dict get $other $axis] $bordering $share
                }
            }
        }
        dict set result $axis $chosen
        dict set left $axis [expr {$room - [llength $chosen]}]
    }
    foreach axis {slew load} {
        set chosen [dict get $result $axis]
        set split {}
        foreach {interval value} [lsort -stride 2 -index 1 -real -decreasing [dict get $overflow $axis]] {
            if {[llength $split] >= [dict get $left $axis]} {
                break
            }
            if {$interval ni $chosen} {
                lappend split $interval
            }
        }
        if {[llength $split] > 0} {
            dict lappend result split $axis
        }
        dict set result $axis [lmap interval [lsort -integer [concat $chosen $split]] {
            format %.4g [midpoint [dict get $axes $axis] $interval]
        }]
    }
    return $result
}

# Keep the largest share of a nested entry

proc ::aged_sense::grid::keep_largest {variable key interval value} {
    upvar 1 $variable found
    if {![dict exists $found $key $interval] || [dict get $found $key $interval] < $value} {
        dict set found $key $interval $value
    }
}

# Intervals of an axis that have a value as an end or hold it

proc ::aged_sense::grid::bordering {axis value} {
    set found {}
    for {set k 0} {$k < [llength $axis] - 1} {incr k} {
        if {$value >= [lindex $axis $k] * (1 - 1e-9) && $value <= [lindex $axis $k+1] * (1 + 1e-9)} {
            lappend found $k
        }
    }
    return $found
}

# Whether every probe lies within the refinement bound

proc ::aged_sense::grid::settled {entries} {
    foreach entry $entries {
        if {[share $entry [limit probe_share] [limit probe_floor]] > 1.0} {
            return 0
        }
    }
    return 1
}

# The cell judge of a final grid: for each table and figure and each grid cell, the worst share
# of the slew-line probes bordering the cell (on its lighter and heavier load) plus the worst of
# its bordering load-line probes, against the full bound. A cell without a bordering probe on
# an axis takes the worst of every probe of its interval there. Returns the worst grid cell with
# both parts; a sum above 1 misses.

proc ::aged_sense::grid::judge {entries slews loads} {
    if {[llength $entries] == 0} {
        error "cell judge: no probe to judge"
    }
    set shares [dict create]
    foreach entry $entries {
        set value [share $entry [limit judge_share] [limit judge_floor]]
        set table [list [dict get $entry key] [dict get $entry field]]
        set axis [dict get $entry axis]
        set line [expr {$axis eq "slew" ? [dict get $entry load] : [dict get $entry slew]}]
        foreach index [list [list $axis [dict get $entry interval] [format %.6g $line]] [list $axis [dict get $entry interval] *]] {
            if {![dict exists $shares $table $index] || [dict get $shares $table $index share] < $value} {
                dict set shares $table $index [dict merge $entry [dict create share $value]]
            }
        }
    }
    set worst [dict create share 0.0]
    dict for {table lines} $shares {
        for {set i 0} {$i < [llength $slews] - 1} {incr i} {
            for {set j 0} {$j < [llength $loads] - 1} {incr j} {
                set parts {}
                foreach axis {slew load} interval [list $i $j] edges [list [lrange $loads $j $j+1] [lrange $slews $i $i+1]] {
                    set found {}
                    foreach edge $edges {
                        set index [list $axis $interval [format %.6g $edge]]
                        if {[dict exists $lines $index] && ($found eq "" || [dict get $lines $index share] > [dict get $found share])} {
                            set found [dict get $lines $index]
                        }
                    }
                    if {$found eq "" && [dict exists $lines [list $axis $interval *]]} {
                        set found [dict get $lines [list $axis $interval *]]
                    }
                    if {$found eq ""} {
                        error "cell judge: [join $table " "] has no $axis-line probe in interval $interval"
                    }
                    lappend parts $found
                }
                lassign $parts slewLine loadLine
                set sum [expr {[dict get $slewLine share] + [dict get $loadLine share]}]
                if {$sum > [dict get $worst share]} {
                    set worst [dict create share $sum key [lindex $table 0] field [lindex $table 1] \
                        slew_interval $i load_interval $j slew_line $slewLine load_line $loadLine]
                }
            }
        }
    }
    return $worst
}
