# ebufn_2 three-state arcs characterised on their own

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::aged_sense::build [scratch threestate]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set ebufn sky130_fd_sc_hd__ebufn_2

define_cell $ebufn -netlist cells/$ebufn.spice -mirror
discover_arcs $ebufn -jobs $jobs

# The second index slew at the lightest and heaviest index loads of the kit. The delay ends at the
# current's 20% level, which a slower ramp can reach before the input crosses its threshold
# (1 to Z at the middle slew of 122 ps: -1.85 ps), so positive delays are asked of a fast ramp.
proc disable_delays {} {
    global ebufn
    set arcRecord [aged_sense::arc_record $ebufn]
    set record [aged_sense::char::simulation_record $ebufn $arcRecord]
    lassign [aged_sense::grid::kit_axes $ebufn] slews loads
    set points {}
    foreach spec [aged_sense::char::table_specs [dict get $arcRecord arcs]] {
        if {[dict get $spec type] eq "three_state_disable"} {
            foreach load [list [lindex $loads 0] [lindex $loads end]] {
                lappend points [dict merge $spec [dict create slew [lindex $slews 1] load $load bound ramp first 1]]
            }
        }
    }
    set run [aged_sense::char::arc_run $record tt [aged_sense::build_path netlist tt $ebufn.spice] \
        [aged_sense::build_path runs tt $ebufn disable_loads] disable_loads $points]
    aged_sense::deck::submit [list [lindex $run 0]]
    return [aged_sense::char::read_arc_run $run $record]
}

test disable-two-loads {the disable delay is positive and equal at the lightest and heaviest load} -body {
    set outcome [dict get [aged_sense::deck::run_all [list disable disable_delays]] disable]
    if {[lindex $outcome 0] ne "ok"} {
        error [lindex $outcome 1]
    }
    set found {}
    foreach {light heavy} [lindex $outcome 1] {
        set a [dict get $light delay]
        set b [dict get $heavy delay]
        lappend found [list [lindex [dict get $light key] 2] [expr {$a > 0 && $b > 0}] [aged_sense::char::converged [expr {$b - $a}] $a]]
    }
    set found
} -result {{A=0 1 1} {A=1 1 1}}

# The second simulation measures the same holding current as the voltage across a 10 Ohm resistor
# in series with the holding source, on the kit's fingers and the whole model section, with the
# enable input as a PWL ramp and its own step; delay to the last crossing of 20% and the 80% to 20%
# fall time, as the design defines them
proc second_simulation {side slew load} {
    global ebufn
    set facts [aged_sense::kit::header_facts]
    set vdd [dict get $facts vdd]
    set ramp [expr {[aged_sense::measure::ramp $slew rise] * 1e-9}]
    set start 10e-12
    set end [expr {$start + $ramp + 0.5e-9}]
    set deck [join [list "* second simulation of an ebufn_2 disable point" \
        ".lib \"[aged_sense::kit::path models]\" tt" ".include \"[file normalize cells/$ebufn.spice]\"" ".temp 25" \
        "Vpower vpower 0 $vdd" "Va a 0 [expr {[dict get $side A] ? $vdd : 0}]" \
        "Vte te_b 0 PWL(0 0 $start 0 [expr {$start + $ramp}] $vdd)" \
        "Xcell a te_b 0 0 vpower vpower z $ebufn" "Cload z 0 [expr {$load * 1e-12}]" \
        "Rsense z sense 10" "Vhold sense 0 [expr {$vdd / 2.0}]" \
        ".control" "set num_threads=1" "tran 0.05p $end 0 0.05p" "let drop = v(z) - v(sense)" \
        "meas tran h find drop at=$start" \
        "let high = h * [dict get $facts slew_upper_threshold_pct_fall]" \
        "let low = h * [dict get $facts slew_lower_threshold_pct_fall]" \
        "meas tran second_delay trig v(te_b) val=[expr {$vdd * [dict get $facts input_threshold_pct_rise]}] rise=1 targ drop val=\$&low cross=LAST" \
        "meas tran second_fall trig drop val=\$&high cross=1 targ drop val=\$&low cross=LAST" \
        ".endc" ".end"] \n]
    set folder [aged_sense::build_path runs tt $ebufn second_[dict get $side A]]
    aged_sense::deck::prepare $folder "$deck\n"
    exec ngspice -b [file join $folder deck.sp] > [file join $folder run.log] 2>@1
    set values [aged_sense::measure::read_log [file join $folder run.log] {second_[a-z]+}]
    return [list [expr {[dict get $values second_delay] * 1e9}] \
        [expr {[dict get $values second_fall] / [dict get $facts slew_derate_from_library] * 1e9}]]
}

# 0 to Z and 1 to Z differ by more than 10 ps in delay at this slew, so a swapped edge fails
test disable-second-simulation {one disable delay and transition of each edge agree with the second simulation within 2% or 1 ps} -body {
    set arcRecord [aged_sense::arc_record $ebufn]
    set record [aged_sense::char::simulation_record $ebufn $arcRecord]
    lassign [aged_sense::grid::kit_axes $ebufn] slews loads
    set slew [lindex $slews 2]
    set load [lindex $loads 0]
    set points {}
    foreach spec [aged_sense::char::table_specs [dict get $arcRecord arcs]] {
        if {[dict get $spec type] eq "three_state_disable"} {
            lappend points [dict merge $spec [dict create slew $slew load $load bound ramp first 1]]
        }
    }
    set run [aged_sense::char::arc_run $record tt [aged_sense::build_path netlist tt $ebufn.spice] \
        [aged_sense::build_path runs tt $ebufn disable_second] disable_second $points]
    set outcome [dict get [aged_sense::deck::run_all [list second [list apply {{run record} {
        aged_sense::char::simulate [list $run] $record
    }} $run $record]]] second]
    if {[lindex $outcome 0] ne "ok"} {
        error [lindex $outcome 1]
    }
    set result {}
    foreach measured [lindex $outcome 1] {
        lassign [second_simulation [dict get $measured side] $slew $load] delay fall
        foreach {name ours theirs} [list delay [dict get $measured delay] $delay transition [dict get $measured transition] $fall] {
            set close [expr {abs($ours - $theirs) <= max(0.001, 0.02 * abs($theirs))}]
            puts [format "%s %s: %.2f ps measured, %.2f ps by the second simulation" [dict get $measured output_edge] $name \
                [expr {$ours * 1000}] [expr {$theirs * 1000}]]
            lappend result [list [dict get $measured output_edge] $name $close]
        }
    }
    set result
} -result {{rise delay 1} {rise transition 1} {fall delay 1} {fall transition 1}}

# A holding current of 100 uA falls to 15 uA, rises to 30 uA and falls to 0: its 80% level is
# crossed at 111.76 ps, its 20% level at 147.06, 166.67 and 233.33 ps and its 10% level once at
# 266.67 ps, and the input crosses its threshold at 60 ps
test disable-last-crossing {the disable delay ends at the last crossing of the current's 20% level} -body {
    set folder [scratch disable-crossings]
    set trigger "trig v(te_b) val=[aged_sense::measure::crossing rise [dict get [aged_sense::kit::header_facts] input_threshold_pct_rise]] rise=1"
    write_text [file join $folder deck.sp] [join [list "* holding current with two falls" \
        "Vte te_b 0 PWL(0 0 10p 0 110p 1.8)" "Isource 0 held PWL(0 100u 100p 100u 150p 15u 200p 30u 300p 0)" "Vhold held 0 0" \
        ".control" "set num_threads=1" "tran 0.05p 400p 0 0.05p" {*}[aged_sense::measure::disable_measures p1 $trigger vhold] \
        ".endc" ".end"] \n]\n
    exec ngspice -b [file join $folder deck.sp] > [file join $folder run.log] 2>@1
    set values [aged_sense::measure::read_log [file join $folder run.log]]
    lmap name {d_p1 t_p1} {format %.2f [expr {[dict get $values $name] * 1e12}]}
} -result {173.33 121.57}

test disable-sense-table {disable rises for 0 to Z and falls for 1 to Z, enable by the data value} -body {
    lmap spec [aged_sense::char::table_specs [dict get [aged_sense::arc_record $ebufn] arcs]] {
        list [dict get $spec type] [aged_sense::switch::vector_text [dict get $spec side]] [dict get $spec input_edge] [dict get $spec output_edge]
    }
} -result {{combinational TE_B=0 rise rise} {combinational TE_B=0 fall fall} {three_state_enable A=0 fall fall} {three_state_enable A=1 fall rise} {three_state_disable A=0 rise rise} {three_state_disable A=1 rise fall}}

cleanupTests
