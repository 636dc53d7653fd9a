# History bench of the enable arcs

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks history.tcl]
set ebufn sky130_fd_sc_hd__ebufn_2
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]

test history-largest-both-orders {the largest difference is found whichever of two unequal ones comes first} -body {
    set first {key k1 delay -0.0047 transition 0.0021}
    set second {key k2 delay 0.0031 transition -0.0041}
    lmap entries [list [list $first $second] [list $second $first]] {
        list [dict get [aged_sense::history::largest $entries delay] key] [dict get [aged_sense::history::largest $entries transition] key]
    }
} -result {{k1 k2} {k1 k2}}

test history-none {no point to take the largest difference of fails} -body {
    failure {aged_sense::history::largest {} delay}
} -result {no history point to find the largest delay difference in}

test history-missing-measurements {a cell without measurements at the corner fails, naming the file} -body {
    set arcs [aged_sense::build_path arcs $ebufn.tcl]
    set saved $aged_sense::build
    set aged_sense::build [scratch history-missing]
    try {
        define_cell $ebufn -netlist cells/$ebufn.spice
        file mkdir [aged_sense::build_path arcs]
        file copy $arcs [aged_sense::build_path arcs $ebufn.tcl]
        failure {aged_sense::history::run [list $ebufn] tt 1}
    } finally {
        set aged_sense::build $saved
    }
} -match glob -result "history bench at corner tt failed:\n  $ebufn: measurements of $ebufn at corner tt (run char_cell first) not found: *history-missing/meas/tt/$ebufn.tcl"

test history-no-three-state {a cell list without a three-state cell fails} -body {
    failure {aged_sense::history::run {sky130_fd_sc_hd__inv_1} tt 1}
} -result {history bench at corner tt: no three-state cell to run}

# The second simulation switches A and then TE_B by PWL sources on the kit's fingers and the whole
# model section, with a fixed step, and holds Z at the opposite rail by a switch until TE_B crosses
# its threshold; delay and 20% to 80% time to the last crossings
proc second_simulation {point} {
    global ebufn
    set facts [aged_sense::kit::header_facts]
    set vdd [dict get $facts vdd]
    set edge [dict get $point output_edge]
    set final [expr {[dict get $point side A] ? $vdd : 0}]
    set ramp [expr {[aged_sense::measure::ramp [dict get $point slew] fall] * 1e-9}]
    set start 10e-12
    set enable [expr {$start + $ramp + 2.5e-9}]
    set crossing [expr {$enable + $ramp * (1.0 - [dict get $facts input_threshold_pct_fall])}]
    set end [expr {$enable + $ramp + 3e-9}]
    lassign [expr {$edge eq "rise" ? {0.2 0.8} : {0.8 0.2}}] first second
    set deck [join [list "* history of an ebufn_2 enable point by hand" \
        ".lib \"[aged_sense::kit::path models]\" tt" ".include \"[file normalize cells/$ebufn.spice]\"" ".temp 25" \
        "Vpower vpower 0 $vdd" "Va a 0 PWL(0 [expr {$vdd - $final}] $start [expr {$vdd - $final}] [expr {$start + $ramp}] $final)" \
        "Vte te_b 0 PWL(0 $vdd $enable $vdd [expr {$enable + $ramp}] 0)" \
        "Xcell a te_b 0 0 vpower vpower z $ebufn" "Cload z 0 [expr {[dict get $point load] * 1e-12}]" \
        "Spull z rail control 0 held" "Vrail rail 0 [expr {$vdd - $final}]" \
        "Vcontrol control 0 PWL(0 1 $crossing 1 [expr {$crossing + 1e-12}] 0)" ".model held sw vt=0.5 vh=0 ron=1 roff=1e12" \
        ".control" "set num_threads=1" "tran 0.2p $end 0 0.2p" \
        "meas tran second_delay trig v(te_b) val=[expr {$vdd * [dict get $facts input_threshold_pct_fall]}] fall=1 targ v(z) val=[expr {$vdd * [dict get $facts output_threshold_pct_$edge]}] $edge=LAST" \
        "meas tran second_slew trig v(z) val=[expr {$vdd * $first}] $edge=LAST targ v(z) val=[expr {$vdd * $second}] $edge=LAST" \
        ".endc" ".end"] \n]
    set folder [aged_sense::build_path runs tt $ebufn history_second_$edge]
    aged_sense::deck::prepare $folder "$deck\n"
    exec ngspice -b [file join $folder deck.sp] > [file join $folder run.log] 2>@1
    set values [aged_sense::measure::read_log [file join $folder run.log] {second_[a-z]+}]
    return [list [expr {[dict get $values second_delay] * 1e9}] \
        [expr {[dict get $values second_slew] / [dict get $facts slew_derate_from_library] * 1e9}]]
}

# At the middle slew and the lightest load of each enable table; the rising and falling enable
# delays there differ by more than the allowance, so a swapped edge fails
test history-second-simulation {one history point of each enable table agrees with a second simulation within 2% or 1 ps} -body {
    set arcRecord [aged_sense::arc_record $ebufn]
    set record [aged_sense::char::simulation_record $ebufn $arcRecord]
    set measured [aged_sense::read_dict [aged_sense::build_path meas tt $ebufn.tcl] "measurements of $ebufn"]
    set chosen {}
    foreach point [aged_sense::history::points $arcRecord $measured] {
        lassign [aged_sense::char::table_axes $measured [dict get $point key]] slews loads
        if {[dict get $point slew] == [lindex $slews [expr {[llength $slews] / 2}]] && [dict get $point load] == [lindex $loads 0]} {
            lappend chosen $point
        }
    }
    set run [aged_sense::char::arc_run $record tt [aged_sense::build_path netlist tt $ebufn.spice] \
        [aged_sense::build_path runs tt $ebufn history_point] history_point $chosen]
    aged_sense::deck::configure $jobs
    set outcome [dict get [aged_sense::deck::run_all [list point [list apply {{run record} {
        aged_sense::char::simulate [list $run] $record
    }} $run $record]]] point]
    if {[lindex $outcome 0] ne "ok"} {
        error [lindex $outcome 1]
    }
    set result {}
    foreach measured [lindex $outcome 1] {
        lassign [second_simulation $measured] delay slew
        foreach {name ours theirs} [list delay [dict get $measured delay] $delay transition [dict get $measured transition] $slew] {
            puts [format "%s %s at %s ns, %s pF: %.2f ps by the bench, %.2f ps by the second simulation, %.2f ps from rest" \
                [dict get $measured output_edge] $name [dict get $measured slew] [dict get $measured load] \
                [expr {$ours * 1000}] [expr {$theirs * 1000}] [expr {[dict get $measured rest $name] * 1000}]]
            lappend result [list [dict get $measured output_edge] $name [expr {abs($ours - $theirs) <= max(0.001, 0.02 * abs($theirs))}]]
        }
    }
    set result
} -result {{fall delay 1} {fall transition 1} {rise delay 1} {rise transition 1}}

cleanupTests
