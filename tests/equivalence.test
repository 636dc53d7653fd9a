# Merged fingers and the generated model include against the kit's fingers and its whole section

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks vth.tcl]
set ::aged_sense::build [scratch equivalence]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set o211ai sky130_fd_sc_hd__o211ai_4
set ebufn sky130_fd_sc_hd__ebufn_2
foreach cell [list $o211ai $ebufn] {
    define_cell $cell -netlist cells/$cell.spice -mirror
}
discover_arcs [list $o211ai $ebufn] -jobs $jobs
aged_sense::deck::configure $jobs

# The cell's netlist and model source of each way
set ways {
    kit {models kit netlist source}
    merged {models generated netlist corner}
}

proc netlist_of {cell way} {
    global ways
    if {[dict get $ways $way netlist] eq "source"} {
        return [file join cells $cell.spice]
    }
    return [aged_sense::build_path netlist tt $cell.spice]
}

# Runs prepared one way; the model source is read when a deck is filled
proc prepare {way script} {
    global ways
    set ::aged_sense::deck::models [dict get $ways $way models]
    try {
        return [uplevel 1 $script]
    } finally {
        set ::aged_sense::deck::models generated
    }
}

# Every point of the chosen tables on the kit's grid, run both ways inside the pool
proc tables_both_ways {cell chosen} {
    set arcRecord [aged_sense::arc_record $cell]
    set record [aged_sense::char::simulation_record $cell $arcRecord]
    lassign [aged_sense::grid::kit_axes $cell] slews loads
    set points {}
    foreach spec [aged_sense::char::table_specs [dict get $arcRecord arcs]] {
        if {[{*}$chosen $spec]} {
            lappend points {*}[aged_sense::char::missing_points $spec {} $slews $loads]
        }
    }
    set runs [dict create]
    foreach way {kit merged} {
        dict set runs $way [prepare $way {
            aged_sense::char::arc_runs $record tt [netlist_of $cell $way] [aged_sense::build_path runs tt $cell] $way $points
        }]
    }
    aged_sense::deck::submit [lmap run [concat {*}[dict values $runs]] {lindex $run 0}]
    return [dict map {way wayRuns} $runs {
        concat {*}[lmap run $wayRuns {aged_sense::char::read_arc_run $run $record}]
    }]
}

# Moves of every figure as a share of the convergence bound; a share above 1 fails
proc moves {results} {
    set moves {}
    foreach a [dict get $results kit] b [dict get $results merged] {
        set first [aged_sense::char::figures $a]
        set second [aged_sense::char::figures $b]
        dict for {field value} $first {
            set move [expr {[dict get $second $field] - $value}]
            set allowed [expr {max([aged_sense::char::limit convergence_floor], [aged_sense::char::limit convergence_share] * abs($value))}]
            lappend moves [dict create key [dict get $a key] slew [dict get $a slew] load [dict get $a load] field $field \
                kit $value merged [dict get $second $field] share [expr {abs($move) / $allowed}]]
        }
    }
    return $moves
}

proc worst {moves} {
    set worst [lindex $moves 0]
    foreach move $moves {
        if {[dict get $move share] > [dict get $worst share]} {
            set worst $move
        }
    }
    puts "worst move: $worst"
    return $worst
}

# The C1 tables of the first side state of that arc
proc c1_first_state {spec} {
    global o211ai
    set first [lsearch -inline -index 1 [lmap candidate [aged_sense::char::table_specs [dict get [aged_sense::arc_record $o211ai] arcs]] {
        list [dict get $candidate side] [dict get $candidate pin]
    }] C1]
    return [expr {[dict get $spec pin] eq "C1" && [dict get $spec side] eq [lindex $first 0]}]
}

proc three_state {spec} {
    return [string match three_state_* [dict get $spec type]]
}

# Every pin capacitance of both cells both ways inside the pool: cell to {kit merged}, each pin
# to its edges
proc pin_capacitances {} {
    global o211ai ebufn
    set runs {}
    foreach cell [list $o211ai $ebufn] {
        set arcRecord [aged_sense::arc_record $cell]
        set record [aged_sense::char::simulation_record $cell $arcRecord]
        lassign [aged_sense::grid::kit_axes $cell] slews loads
        set slew [aged_sense::char::pincap_slew $slews]
        foreach way {kit merged} {
            prepare $way {
                set folder [aged_sense::build_path runs tt $cell pincap_$way]
                lappend runs [list $cell $record [aged_sense::char::pincap_run $record tt [netlist_of $cell $way] $folder pincap_$way $slew \
                    [lindex $loads 0] [concat [aged_sense::char::input_pins $record] [aged_sense::char::three_state_pins $record $arcRecord]]]]
            }
        }
    }
    aged_sense::deck::submit [lmap entry $runs {lindex $entry 2 0}]
    set result [dict create]
    foreach entry $runs {
        lassign $entry cell record run
        dict lappend result $cell [aged_sense::char::read_pincap_run $run $record]
    }
    return $result
}

# Each device's threshold shift at 10 years, swept on the merged corner netlists with the generated
# models and on the kit's fingers with the whole section, inside the pool
proc threshold_sweeps {} {
    global o211ai ebufn
    set cells [list $o211ai $ebufn]
    set_stress $cells -prefactor 0.00075 -pbti {0.0003 0.2 0.1} -stamps {{10y 400}}
    aged_sense::kit::use_corner tt_bti_10y
    set stress [aged_sense::read_dict [aged_sense::build_path stress tt_bti_10y.tcl] stress]
    set pairs {}
    set groups [dict create]
    foreach cell $cells {
        set shifts [dict map {device entry} [dict get $stress cells $cell] {dict get $entry shift}]
        foreach group [aged_sense::netlist::merge_fingers [dict get [aged_sense::cell_record $cell] devices] $shifts] {
            foreach finger [dict get $group fingers] {
                dict set groups $cell $finger [dict get $group name]
            }
        }
        foreach device [dict get [aged_sense::cell_record $cell] devices] {
            set name [dict get $device name]
            set shift [expr {[dict exists $shifts $name] ? [dict get $shifts $name] : 0.0}]
            set source [expr {[dict get $device kind] eq "nmos" ? -$shift : $shift}]
            lappend pairs [dict create cell $cell device $name kind [dict get $device kind] expected $shift fresh_shift 0.0 \
                fresh [dict merge $device {shift 0.0}] aged [dict merge $device [dict create shift $source]]]
        }
    }
    set mergedFolder [aged_sense::build_path runs tt_bti_10y vth_merged]
    set kitFolder [aged_sense::build_path runs tt_bti_10y vth_kit]
    set mergedRows [aged_sense::vth::sweep_deck [aged_sense::vth::pairs tt_bti_10y $cells] tt_bti_10y $mergedFolder]
    set kitRows [prepare kit {aged_sense::vth::sweep_deck $pairs tt_bti_10y $kitFolder}]
    aged_sense::deck::submit [list $mergedFolder $kitFolder]
    return [dict create groups $groups merged [aged_sense::vth::moves $mergedRows $mergedFolder] \
        kit [aged_sense::vth::moves $kitRows $kitFolder]]
}

# Every deck of the file goes to the pool at once, as the flows hand theirs over, and each test
# reads its outcome
set outcomes [aged_sense::deck::run_all [list \
    o211ai [list tables_both_ways $o211ai c1_first_state] \
    ebufn [list tables_both_ways $ebufn three_state] \
    pincap pin_capacitances \
    vth threshold_sweeps]]

proc outcome {name} {
    global outcomes
    lassign [dict get $outcomes $name] status value
    if {$status ne "ok"} {
        error $value
    }
    return $value
}

test o211ai-table {the o211ai_4 C1 tables of one state agree both ways within 0.2 ps or 0.5%} -body {
    set moves [moves [outcome o211ai]]
    list [llength $moves] [expr {[dict get [worst $moves] share] <= 1.0}]
} -result {1078 1}

test ebufn-three-state {the ebufn_2 enable and disable tables agree both ways within 0.2 ps or 0.5%} -body {
    set moves [moves [outcome ebufn]]
    list [llength $moves] [expr {[dict get [worst $moves] share] <= 1.0}]
} -result {1274 1}

test pin-capacitance {every pin capacitance of both cells agrees both ways within 0.5%} -body {
    set problems {}
    set count 0
    dict for {cell ways} [outcome pincap] {
        lassign $ways kit merged
        dict for {pin edges} $kit {
            foreach edge {rise fall} {
                incr count
                set a [dict get $edges $edge]
                set b [dict get $merged $pin $edge]
                if {abs($b - $a) > 0.005 * abs($a)} {
                    lappend problems [format "%s %s %s: %.6f pF with kit fingers, %.6f pF merged" $cell $pin $edge $a $b]
                }
            }
        }
    }
    list $count $problems
} -result {14 {}}

test threshold-sweep {every finger's threshold shift at 10 years equals its merged device's within 1 mV or 2%, for both kinds} -body {
    set sweeps [outcome vth]
    set groups [dict get $sweeps groups]
    set merged [dict get $sweeps merged]
    set problems {}
    set largest 0.0
    foreach row [dict get $sweeps kit] {
        set group [dict get $groups [dict get $row cell] [dict get $row device]]
        foreach entry $merged {
            if {[dict get $entry cell] eq [dict get $row cell] && [dict get $entry device] eq $group} {
                set twin $entry
            }
        }
        set difference [expr {abs([dict get $twin move] - [dict get $row move])}]
        set largest [expr {max($largest, $difference)}]
        if {$difference > max(1e-3, 0.02 * abs([dict get $row expected]))} {
            lappend problems [format "%s %s: %.3f mV with kit fingers, %.3f mV merged" [dict get $row cell] [dict get $row device] \
                [expr {[dict get $row move] * 1e3}] [expr {[dict get $twin move] * 1e3}]]
        }
    }
    puts [format "largest difference of a threshold shift: %.5f mV" [expr {$largest * 1e3}]]
    list [llength [dict get $sweeps kit]] [llength $merged] $problems
} -result {44 20 {}}

cleanupTests
