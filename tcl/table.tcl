# The one bilinear lookup, used by refinement and by the benches

namespace eval ::aged_sense::table {}

# Interval of an axis holding x; outside the axis the end interval is used, as STA does

proc ::aged_sense::table::interval {axis x} {
    set count [llength $axis]
    if {$count < 2} {
        error "table axis needs at least two points, has $count"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $axis $i] <= [lindex $axis [expr {$i - 1}]]} {
            error "table axis is not increasing at point $i: [join $axis " "]"
        }
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$x < [lindex $axis [expr {$i + 1}]]} {
            return $i
        }
    }
    return [expr {$count - 2}]
}

# values: one row per index_1 point, one column per index_2 point

proc ::aged_sense::table::lookup {index1 index2 values x y} {
    if {[llength $values] != [llength $index1]} {
        error "table has [llength $values] rows for [llength $index1] index_1 points"
    }
    foreach row $values {
        if {[llength $row] != [llength $index2]} {
            error "table row has [llength $row] values for [llength $index2] index_2 points"
        }
    }
    set i [interval $index1 $x]
    set j [interval $index2 $y]
    set x0 [lindex $index1 $i]
    set x1 [lindex $index1 [expr {$i + 1}]]
    set y0 [lindex $index2 $j]
    set y1 [lindex $index2 [expr {$j + 1}]]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $values $i $j]
    set f01 [lindex $values $i [expr {$j + 1}]]
    set f10 [lindex $values [expr {$i + 1}] $j]
    set f11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

# Error of a run against the table: a miss when past the larger of the share and the floor

proc ::aged_sense::table::misses {table run share floor} {
    return [expr {abs($table - $run) > max($share * abs($run), $floor)}]
}
