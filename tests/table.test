# The bilinear lookup and the miss rule

source [file join [file dirname [file normalize [info script]]] common.tcl]

# f = 1 + 2x + 3y + 5xy is bilinear, so the lookup must return it exactly; every corner differs
set index1 {0.01 0.1 1.5}
set index2 {0.0005 0.01 0.08}
set values {}
foreach x $index1 {
    set row {}
    foreach y $index2 {
        lappend row [expr {1 + 2*$x + 3*$y + 5*$x*$y}]
    }
    lappend values $row
}
proc exact {x y} {
    return [expr {1 + 2*$x + 3*$y + 5*$x*$y}]
}
proc near {a b} {
    return [expr {abs($a - $b) < 1e-12}]
}

test lookup-on-grid {a grid point returns its own value} -body {
    near [aged_sense::table::lookup $index1 $index2 $values 0.1 0.01] [exact 0.1 0.01]
} -result 1

test lookup-first-interval {off the grid in both axes, first intervals} -body {
    near [aged_sense::table::lookup $index1 $index2 $values 0.04 0.003] [exact 0.04 0.003]
} -result 1

test lookup-last-interval {off the grid in both axes, last interval of each axis} -body {
    near [aged_sense::table::lookup $index1 $index2 $values 0.9 0.05] [exact 0.9 0.05]
} -result 1

test lookup-mixed-intervals {last interval in one axis, first in the other, both ways} -body {
    list [near [aged_sense::table::lookup $index1 $index2 $values 0.9 0.003] [exact 0.9 0.003]] \
        [near [aged_sense::table::lookup $index1 $index2 $values 0.04 0.05] [exact 0.04 0.05]]
} -result {1 1}

test lookup-hand-value {a hand value on a table that is not bilinear} -body {
    # Corners 1, 2, 9, 20 at x 1 and 3, y 0 and 1: at x 2, y 0.25 the weights are 0.375, 0.125, 0.375, 0.125,
    # so 0.375 + 0.25 + 3.375 + 2.5
    format %.6f [aged_sense::table::lookup {1 3} {0 1} {{1 2} {9 20}} 2 0.25]
} -result 6.500000

test lookup-axes-swapped {index_1 picks the row and index_2 the column} -body {
    list [aged_sense::table::lookup {1 3} {0 1} {{1 2} {9 20}} 3 0] [aged_sense::table::lookup {1 3} {0 1} {{1 2} {9 20}} 1 1]
} -result {9.0 2.0}

test lookup-beyond {past the last point the last interval is extended} -body {
    near [aged_sense::table::lookup $index1 $index2 $values 2.0 0.1] [exact 2.0 0.1]
} -result 1

test axis-not-increasing {an axis out of order is refused} -body {
    failure {aged_sense::table::lookup {0.1 0.01 1.5} $index2 $values 0.2 0.01}
} -result {table axis is not increasing at point 1: 0.1 0.01 1.5}

test axis-too-short {an axis of one point is refused} -body {
    failure {aged_sense::table::lookup {0.1} {0.01} {{1}} 0.1 0.01}
} -result {table axis needs at least two points, has 1}

test ragged-table {a row of the wrong length is refused} -body {
    failure {aged_sense::table::lookup $index1 $index2 [lreplace $values 1 1 {1 2}] 0.2 0.01}
} -result {table row has 2 values for 3 index_2 points}

test miss-share {2.6% off misses and 2.4% off passes, above and below} -body {
    list [aged_sense::table::misses 0.1026 0.1 0.025 0.001] [aged_sense::table::misses 0.1024 0.1 0.025 0.001] \
        [aged_sense::table::misses 0.0974 0.1 0.025 0.001] [aged_sense::table::misses 0.0976 0.1 0.025 0.001]
} -result {1 0 1 0}

test miss-floor {1.1 ps off misses and 0.9 ps off passes where the floor is larger} -body {
    list [aged_sense::table::misses 0.0211 0.02 0.025 0.001] [aged_sense::table::misses 0.0209 0.02 0.025 0.001] \
        [aged_sense::table::misses -0.0011 0.0 0.025 0.001]
} -result {1 0 1}

cleanupTests
