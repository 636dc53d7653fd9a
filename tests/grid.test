# Axes per arc: probes, the points they add, the caps and the cell judge

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc point {key edge slew load delay transition args} {
    return [dict merge [dict create key $key pin A type combinational side {B 0} input_edge rise output_edge $edge \
        slew $slew load $load delay $delay transition $transition] $args]
}

# A grid whose tables are flat, so the table value at every probe is known
proc flat_grid {key delay transition {slews {0.01 1.0}} {loads {0.001 0.1}} {extra {}}} {
    set measured [dict create]
    foreach slew $slews {
        foreach load $loads {
            dict set measured $key [aged_sense::char::point_key $slew $load] [dict merge [dict create delay $delay transition $transition] $extra]
        }
    }
    return $measured
}

# The midpoints that one pass of probes adds on a flat grid
proc added {probes measured {slews {0.01 1.0}} {loads {0.001 0.1}} {caps {16 16}}} {
    set refined [aged_sense::grid::refine [aged_sense::grid::errors $probes $measured $slews $loads] $slews $loads $caps]
    list [dict get $refined slew] [dict get $refined load]
}

test probe-just-past-share {a probe 2.6% off the table adds the arithmetic midpoint, 2.4% does not} -body {
    set measured [flat_grid k 0.1 0.2]
    added [list [point k fall 0.505 0.001 [expr {0.1 / 1.026}] 0.2 axis slew interval 0] \
        [point k fall 0.01 0.0505 [expr {0.1 / 1.024}] 0.2 axis load interval 0]] $measured
} -result {0.505 {}}

test probe-just-past-floor {a probe 1.1 ps off a small delay misses, 0.9 ps does not} -body {
    set measured [flat_grid k 0.02 0.2]
    added [list [point k fall 0.505 0.001 0.0189 0.2 axis slew interval 0] \
        [point k fall 0.01 0.0505 0.0191 0.2 axis load interval 0]] $measured
} -result {0.505 {}}

test probe-transition-counts {a transition miss adds a point though the delay agrees} -body {
    added [list [point k fall 0.01 0.0505 0.1 0.21 axis load interval 0]] [flat_grid k 0.1 0.2]
} -result {{} 0.0505}

test probe-ecsm-crossing {a 10% crossing 2.6% off adds a point though delay and transition agree} -body {
    set crossings {0.05 0.06 0.07 0.08 0.1 0.12 0.14 0.16 0.2}
    set measured [flat_grid k 0.1 0.2 {0.01 1.0} {0.001 0.1} [dict create crossings $crossings]]
    added [list [point k fall 0.01 0.0505 0.1 0.2 axis load interval 0 crossings [lreplace $crossings 0 0 [expr {0.05 / 1.026}]]] \
        [point k fall 0.505 0.001 0.1 0.2 axis slew interval 0 crossings [lreplace $crossings 0 0 [expr {0.05 / 1.024}]]]] $measured
} -result {{} 0.0505}

test disable-bend {a disable table whose transition bends gets a point} -body {
    set measured [flat_grid k 0.05 0.1]
    set probe [dict merge [point k rise 0.505 0.001 0.05 0.103 axis slew interval 0] {type three_state_disable}]
    added [list $probe] $measured
} -result {0.505 {}}

test every-table-probed {every table is probed, the disable tables included, at arithmetic midpoints on three lines} -body {
    set specs [list [dict create key a type combinational] [dict create key b type three_state_disable] [dict create key c type three_state_enable]]
    set measured [dict merge [flat_grid a 0.1 0.2] [flat_grid b 0.1 0.2] [flat_grid c 0.1 0.2]]
    set points [aged_sense::grid::probe_points $specs $measured {0.01 1.0} {0.001 0.1}]
    list [lsort -unique [lmap p $points {dict get $p key}]] [lsort -unique -real [lmap p $points {
        if {[dict get $p axis] ne "slew"} continue
        dict get $p slew
    }]] [llength $points]
} -result {{a b c} 0.505 12}

test arc-own-axes {an arc that needs points gets them while its neighbour arc on the same cell keeps the kit grid} -body {
    lassign [aged_sense::grid::kit_axes sky130_fd_sc_hd__ebufn_2] slews loads
    set result {}
    foreach {key delay} {{A Z TE_B=0 rise combinational} 0.097 {TE_B Z A=1 rise three_state_enable} 0.1} {
        set measured [flat_grid $key 0.1 0.2 $slews $loads]
        set probe [point $key rise [aged_sense::grid::midpoint $slews 2] [lindex $loads 0] $delay 0.2 axis slew interval 2]
        lassign [aged_sense::grid::start sky130_fd_sc_hd__ebufn_2 tt [aged_sense::char::arc_name $probe]] start startLoads
        lassign [added [list $probe] $measured $start $startLoads] newSlews newLoads
        lappend result [llength [lsort -real [concat $start $newSlews]]] [llength [concat $startLoads $newLoads]]
    }
    set result
} -result {8 7 7 7}

# Nine slew intervals of which two miss, the first by more
proc two_misses {order} {
    set slews {0.01 0.1 1 2 3 4 5 6 7}
    set measured [flat_grid k 0.1 0.2 $slews]
    set small [point k fall 0.055 0.001 0.097 0.2 axis slew interval 0]
    set large [point k fall 0.55 0.001 0.08 0.2 axis slew interval 1]
    set probes [expr {$order eq "small" ? [list $small $large] : [list $large $small]}]
    lindex [added $probes $measured $slews {0.001 0.1} {10 16}] 0
}

test probe-room-worst-first {with room for one point the interval missing most wins, in both orders} -body {
    list [two_misses small] [two_misses large]
} -result {0.55 0.55}

# Nineteen slews and three missing intervals on the lightest load: only the worst fits under
# the cap of 20, and the two that find the axis full split the load interval their line borders
proc three_misses {order} {
    set slews {0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    set measured [flat_grid k 0.1 0.2 $slews]
    set probes [list [point k fall 0.015 0.001 0.097 0.2 axis slew interval 0] \
        [point k fall 0.15 0.001 0.09 0.2 axis slew interval 9] \
        [point k fall 0.55 0.001 0.095 0.2 axis slew interval 13]]
    if {$order eq "reversed"} {
        set probes [lreverse $probes]
    }
    added $probes $measured $slews {0.001 0.1} {20 20}
}

test axis-cap {an axis of 19 points that a pass would take to 22 stops at 20 with the worst interval, in both orders} -body {
    list [three_misses given] [three_misses reversed] [aged_sense::grid::limit axis_points]
} -result {{0.15 0.0505} {0.15 0.0505} 20}

# A full slew axis and two slew-line misses, the larger on the heaviest load, which borders load
# interval 2 alone, the smaller on the lightest, which borders load interval 0 alone
proc full_axis {order loadCap} {
    set slews {0.01 0.1 1}
    set loads {0.001 0.01 0.1 1}
    set measured [flat_grid k 0.1 0.2 $slews $loads]
    set probes [list [point k fall 0.055 0.001 0.097 0.2 axis slew interval 0] \
        [point k fall 0.55 1 0.08 0.2 axis slew interval 1]]
    if {$order eq "reversed"} {
        set probes [lreverse $probes]
    }
    set refined [aged_sense::grid::refine [aged_sense::grid::errors $probes $measured $slews $loads] $slews $loads [list 3 $loadCap]]
    list [dict get $refined slew] [dict get $refined load] [dict get $refined split]
}

test full-axis-splits-other {misses on a full axis split the other axis's bordering intervals, worst first and not past that axis's cap} -body {
    list [full_axis given 6] [full_axis given 5] [full_axis reversed 5] [full_axis given 4]
} -result {{{} {0.0055 0.55} load} {{} 0.55 load} {{} 0.55 load} {{} {} {}}}

test aged-cap {an aged axis may hold 4 points more than its fresh axis, and 24 at most} -body {
    set slews {0.01 0.1 1 2 3 4 5 6 7}
    set measured [flat_grid k 0.1 0.2 $slews]
    set probes {}
    for {set k 0} {$k < 6} {incr k} {
        lappend probes [point k fall [aged_sense::grid::midpoint $slews $k] 0.001 [expr {0.09 + 0.001 * $k}] 0.2 axis slew interval $k]
    }
    set cap [aged_sense::grid::aged_cap 7]
    list [aged_sense::grid::aged_cap 20] $cap [llength [lindex [added $probes $measured $slews {0.001 0.1} [list $cap 2]] 0]]
} -result {24 11 2}

# A judge entry of one table on a value of 1 ns, where 5% is the allowance: a slew-line probe lies
# on a load line, a load-line probe on a slew line
proc line {axis interval at error} {
    set entry [dict create key k field delay axis $axis interval $interval run 1.0 table [expr {1.0 + $error}] error $error]
    dict set entry [expr {$axis eq "slew" ? "load" : "slew"}] $at
    return $entry
}

test judge-sum {the cell judge excludes at a summed 5.1% and keeps at 4.9%, with unequal slew and load misses in both orders} -body {
    lmap pair {{0.030 0.021} {0.021 0.030} {0.030 0.019} {0.019 0.030}} {
        lassign $pair slew load
        set judge [aged_sense::grid::judge [list [line slew 0 1 $slew] [line slew 0 2 0.001] \
            [line load 0 1 $load] [line load 0 2 0.002]] {1 2} {1 2}]
        list [format %.2f [dict get $judge share]] [expr {[dict get $judge share] > 1.0}]
    }
} -result {{1.02 1} {1.02 1} {0.98 0} {0.98 0}}

# On a 3 by 3 grid the 3.0% probe of slew interval 1 lies on the lightest load, so it borders the
# grid cell of load interval 0 and not that of load interval 1
test judge-bordering {the judge sums the probes bordering each grid cell and names the worst cell} -body {
    set entries [list [line slew 0 1 0.010] [line slew 1 1 0.030] [line slew 1 3 0.001] [line load 0 2 0.020] [line load 1 3 0.005]]
    set judge [aged_sense::grid::judge $entries {1 2 3} {1 2 3}]
    list [dict get $judge slew_interval] [dict get $judge load_interval] [format %.2f [dict get $judge share]]
} -result {1 0 1.00}

test judge-without-probes {a judge with no probe fails rather than passing} -body {
    failure {aged_sense::grid::judge {} {1 2} {1 2}}
} -result {cell judge: no probe to judge}

test judge-one-axis {a table with probes on one axis only fails} -body {
    failure {aged_sense::grid::judge [list [line slew 0 1 0.01]] {1 2} {1 2}}
} -result {cell judge: k delay has no load-line probe in interval 0}

test every-line-probes {the final probes lie on every line of the other axis, refinement probes on three} -body {
    set slews {0.01 0.2 0.5 1.0}
    set loads {0.001 0.02 0.05 0.1}
    set measured [flat_grid a 0.1 0.2 $slews $loads]
    lmap lines {every three} {
        llength [aged_sense::grid::probe_points [list [dict create key a type combinational]] $measured $slews $loads $lines]
    }
} -result {24 18}

cleanupTests
