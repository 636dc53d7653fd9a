# char_cell parts that need no simulator: picks of the worst, merging, reading logs

source [file join [file dirname [file normalize [info script]]] common.tcl]
set record {name hand inputs {A B} outputs Y}

proc point {key edge slew load delay transition args} {
    return [dict merge [dict create key $key pin A type combinational side {B 0} input_edge rise output_edge $edge \
        slew $slew load $load delay $delay transition $transition] $args]
}

test merge-both-orders {the merged table takes the larger value entry by entry, whatever the order} -body {
    set p {{1 5} {7 2}}
    set q {{3 4} {6 8}}
    list [aged_sense::liberty::entrywise_max [list $p $q]] [aged_sense::liberty::entrywise_max [list $q $p]]
} -result {{{3 5} {7 8}} {{3 5} {7 8}}}

test merge-size-mismatch {tables of different sizes are not merged} -body {
    failure {aged_sense::liberty::entrywise_max {{{1 2}} {{1 2 3}}}}
} -result {tables to merge differ in size}

# Log lines of one full point: delay, transition, nine ECSM crossings 1 ps apart, a transient that
# stopped at 1 ns, before its end time, and 2 fC drawn from VPWR while the output fell
proc point_log {id delay transition {skip {}}} {
    set text "d_$id = $delay targ= 1 trig= 1\nt_$id = $transition targ= 1 trig= 1\ns_$id = 1.000000e-09\n"
    for {set level 1} {$level <= 9} {incr level} {
        if {"e$level" ne $skip} {
            append text "e${level}_$id = [expr {$level * 1e-12}] targ= 1 trig= 1\n"
        }
    }
    append text "q_$id = -2.0e-15 from= 0 to= 1e-09\nw_$id = -1.8\n"
    return $text
}

proc fake_run {name log ids} {
    set folder [scratch $name]
    write_text [file join $folder run.log] $log
    return [list $folder $ids]
}

test failed-measure-voids-arc {a missing measure voids the arc and names the deck} -body {
    set ids [list p1 [point k fall 0.1 0.001 0 0] p2 [point k fall 0.1 0.01 0 0]]
    set run [fake_run char-void "[point_log p1 1.0e-11 2.0e-11]d_p2 = 1.1e-11 targ= 1 trig= 1\ns_p2 = 1.0e-09\n" $ids]
    failure {aged_sense::char::read_arc_run $run $record}
} -match glob -result "arc hand A B=0 fall is void: measure t_p2 (transition of hand A B=0 fall) failed in */char-void/deck.sp"

test garbled-measure {a measure that is not a number is refused} -body {
    set run [fake_run char-garbled "d_p1 = nan targ= 1\n" [list p1 [point k fall 0.1 0.001 0 0]]]
    failure {aged_sense::char::read_arc_run $run $record}
} -match glob -result "*run.log: measure d_p1 is 'nan', not a number"

test missing-log {a run without its log fails} -body {
    set folder [scratch char-nolog]
    failure {aged_sense::char::read_arc_run [list $folder {}] $record}
} -match glob -result "run log not found: *char-nolog/run.log"

# The same deck runs with the floating capacitor and without it, so only the warning differs
test floating-node-voids {a run whose log holds ngspice's singular matrix warning is void, and the same deck without the floating node is read} -body {
    set deck [read_text $cases/floating_load.sp]
    set result {}
    foreach {name text} [list floating $deck grounded [regsub -line {^Cfloat .*$} $deck {}]] {
        set folder [scratch char-$name]
        write_text [file join $folder deck.sp] $text
        exec ngspice -b [file join $folder deck.sp] > [file join $folder run.log] 2>@1
        if {[catch {aged_sense::measure::read_log [file join $folder run.log]} values]} {
            lappend result [regsub {^.*/run.log: } $values {}]
        } else {
            lappend result [expr {[dict get $values d_p1] > 0}]
        }
    }
    set result
} -result {{ngspice warned 'singular matrix:  check node floating', so the run is void} 1}

test harmless-warning {the refused breakpoint of a stopped transient leaves its run as it was} -body {
    set folder [scratch char-harmless]
    write_text [file join $folder run.log] "Warning: command 'stop' would set breakpoint in the past, ignored!\nd_p1 = 1.5e-11 targ= 1 trig= 1\n"
    aged_sense::measure::read_log [file join $folder run.log]
} -result {d_p1 1.5e-11}

test measure-units {delays come back in ns with the kit's slew derate} -body {
    set run [fake_run char-units [point_log p1 1.5e-11 4.0e-11] [list p1 [point k fall 0.1 0.001 0 0]]]
    set result [lindex [aged_sense::char::read_arc_run $run $record] 0]
    list [format %.4f [dict get $result delay]] [format %.4f [dict get $result transition]] \
        [lmap value [dict get $result crossings] {format %.3f $value}] \
        [dict get $result charge] [dict get $result swing] [dict get $result window]
} -result {0.0150 0.0400 {0.001 0.002 0.003 0.004 0.005 0.006 0.007 0.008 0.009} -2.0e-15 -1.8 1.000000e-09}

# The kit's header with another slew derate for the length of a script
proc with_derate {derate script} {
    set key [aged_sense::kit::name]:facts
    set saved [aged_sense::kit::header_facts]
    dict set aged_sense::kit::cache $key [dict replace $saved slew_derate_from_library $derate]
    try {
        return [uplevel 1 $script]
    } finally {
        dict set aged_sense::kit::cache $key $saved
    }
}

# Liberty's threshold-to-threshold time is the library slew times the derate, so at 0.5 a measured
# 100 ps is written as 200 ps, and a library slew of 200 ps is a 100 ps 20% to 80% time
test derate-written {at a derate of 0.5 and 20% and 80% thresholds, a measured 100 ps is written as 200 ps} -body {
    set facts [aged_sense::kit::header_facts]
    set run [fake_run char-derate [point_log p1 1.5e-11 1.0e-10] [list p1 [point k fall 0.1 0.001 0 0]]]
    list [dict get $facts slew_lower_threshold_pct_fall] [dict get $facts slew_upper_threshold_pct_fall] \
        [with_derate 0.5 {format %.4f [dict get [lindex [aged_sense::char::read_arc_run $run $record] 0] transition]}] \
        [with_derate 1.0 {format %.4f [dict get [lindex [aged_sense::char::read_arc_run $run $record] 0] transition]}]
} -result {0.2 0.8 0.2000 0.1000}

test derate-ramp {at a derate of 0.5, a library slew of 200 ps gives a ramp of 100 ps / 0.6 between the rails on both edges} -body {
    with_derate 0.5 {
        lmap edge {rise fall} {format %.5f [aged_sense::measure::ramp 0.2 $edge]}
    }
} -result {0.16667 0.16667}

test missing-crossing-voids-arc {a missing ECSM crossing voids the arc} -body {
    set run [fake_run char-crossing [point_log p1 1.5e-11 4.0e-11 e5] [list p1 [point k fall 0.1 0.001 0 0]]]
    failure {aged_sense::char::read_arc_run $run $record}
} -match glob -result "arc hand A B=0 fall is void: measure e5_p1 (ECSM crossing 5 of hand A B=0 fall) failed in *"

test end-time-reached {a transient that ran to its end time is void, though every measure was found} -body {
    set point [point k fall 0.1 0.001 0 0]
    set end [format %.6e [aged_sense::deck::number [aged_sense::measure::end_time $point]]]
    set run [fake_run char-end [string map [list "s_p1 = 1.000000e-09" "s_p1 = $end"] [point_log p1 1.5e-11 4.0e-11]] [list p1 $point]]
    failure {aged_sense::char::read_arc_run $run $record}
} -match glob -result "arc hand A B=0 fall is void: the transient reached its end time of 20.18 ns before the output settled in *char-end/deck.sp"

test figures-named {a point's figures are its delay, transition and ECSM crossings by level} -body {
    dict keys [aged_sense::char::figures [dict create delay 1 transition 2 crossings {1 2 3 4 5 6 7 8 9}]]
} -result {delay transition ecsm10 ecsm20 ecsm30 ecsm40 ecsm50 ecsm60 ecsm70 ecsm80 ecsm90}

test negative-transition {a transition of zero or less voids the arc} -body {
    set run [fake_run char-negative [point_log p1 1.5e-11 -4.0e-11] [list p1 [point k fall 0.1 0.001 0 0]]]
    failure {aged_sense::char::read_arc_run $run $record}
} -match glob -result "arc hand A B=0 fall is void: transition -4.0e-11 is not positive in *"

# 1.8 fC by the middle of a 1.8 V swing is 2 fF, and 5.4 fC over the swing 3 fF
test pincap-largest-state {pin capacitance takes the state with the larger charge by the middle, in both orders, with that state's swing} -body {
    set ids [list p1 [dict create pin A side {B 0} edge rise] p2 [dict create pin A side {B 1} edge rise]]
    set one [fake_run char-cap1 "q_p1 = -0.9e-15\nw_p1 = -7.2e-15\nq_p2 = -1.8e-15\nw_p2 = -5.4e-15\n" $ids]
    set two [fake_run char-cap2 "q_p1 = -1.8e-15\nw_p1 = -5.4e-15\nq_p2 = -0.9e-15\nw_p2 = -7.2e-15\n" $ids]
    set a [aged_sense::char::read_pincap_run $one $record]
    set b [aged_sense::char::read_pincap_run $two $record]
    lmap result [list $a $b] {
        list [format %.4f [dict get $result A rise]] [dict get $result A rise_state] [format %.4f [dict get $result A rise_swing]]
    }
} -result {{0.0020 B=1 0.0030} {0.0020 B=0 0.0030}}

test pincap-missing-charge {a log without the charge over the swing, or with a garbled one, fails} -body {
    set ids [list p1 [dict create pin A side {B 0} edge fall]]
    list [failure {aged_sense::char::read_pincap_run [fake_run char-cap3 "q_p1 = -0.9e-15\n" $ids] $record}] \
        [failure {aged_sense::char::read_pincap_run [fake_run char-cap4 "q_p1 = -0.9e-15\nw_p1 = nan\n" $ids] $record}]
} -match glob -result {{measure w_p1 (charge on A over the swing, fall) failed in *char-cap3/deck.sp} {*measure w_p1 is 'nan', not a number}}

test pincap-slew-hand {the ramp lies halfway in log space between the middle and the largest slew: 0.4286 ns on the kit's axis} -body {
    format %.4f [aged_sense::char::pincap_slew {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}]
} -result 0.4286

test missing-points-bounds {a new load column takes its step bound from the lighter measured load, a new row from the faster one} -body {
    set measured [dict create]
    dict set measured k [aged_sense::char::point_key 0.1 0.001] [dict create delay 0.1 transition 0.05]
    dict set measured k [aged_sense::char::point_key 0.1 0.1] [dict create delay 0.2 transition 0.3]
    set spec [dict create key k type combinational]
    lmap p [aged_sense::char::missing_points $spec $measured {0.1 0.2} {0.001 0.01 0.1}] {
        list [dict get $p slew] [dict get $p load] [dict get $p bound] [dict get $p first]
    }
} -result {{0.1 0.01 0.05 0} {0.2 0.001 0.05 1} {0.2 0.01 chain 0} {0.2 0.1 chain 0}}

test missing-points-chains {a first pass chains loads within a row and lightest loads from row to row} -body {
    set spec [dict create key k type combinational]
    lmap p [aged_sense::char::missing_points $spec {} {0.1 0.2} {0.001 0.01}] {
        list [dict get $p slew] [dict get $p load] [dict get $p bound] [dict get $p first]
    }
} -result {{0.1 0.001 ramp 1} {0.1 0.01 chain 0} {0.2 0.001 row 1} {0.2 0.01 chain 0}}

test missing-points-disable {disable points take the transition of the holding current as their edge} -body {
    set measured [dict create]
    dict set measured k [aged_sense::char::point_key 0.1 0.001] [dict create delay 0.04 transition 0.03]
    set spec [dict create key k type three_state_disable]
    lmap p [aged_sense::char::missing_points $spec $measured {0.1 0.2} {0.001 0.01}] {dict get $p bound}
} -result {0.03 0.03 chain}

test lone-point-bounds {a probe takes the lighter load's transition, or at the lightest load the faster slew's} -body {
    set transitions {{0.02 0.2} {0.04 0.4}}
    list [aged_sense::char::lighter_bound {0.1 0.2} {0.001 0.1} $transitions 0.15 0.05] \
        [aged_sense::char::lighter_bound {0.1 0.2} {0.001 0.1} $transitions 0.15 0.001] \
        [aged_sense::char::lighter_bound {0.1 0.2} {0.001 0.1} $transitions 0.1 0.001]
} -result {0.03 0.02 ramp}

cleanupTests
