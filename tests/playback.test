# Playback bench: the PWL of a waveform, the two delays against their bound, and the flow's runs

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks playback.tcl]

# A falling waveform whose crossings of 1.62, 1.44 and 1.26 V lie 10, 20 and 40 ps after the input
# crossing at 100 ps: the rails join 10 ps before the first and 20 ps after the last
test pwl-hand {the PWL of a hand-made waveform holds its crossings and the rails joined by the end slopes} -body {
    lmap point [aged_sense::playback::pwl 100e-12 {10e-12 20e-12 40e-12} {1.62 1.44 1.26} 1.8 0.0] {
        list [format %.1f [expr {[lindex $point 0] * 1e12}]] [format %.2f [lindex $point 1]]
    }
} -result {{100.0 1.80} {110.0 1.62} {120.0 1.44} {140.0 1.26} {280.0 0.00}}

test pwl-rising {a rising waveform joins 0 V before and the supply after} -body {
    lmap point [aged_sense::playback::pwl 0.0 {5e-12 15e-12} {0.18 0.36} 0.0 1.8] {
        format %.1f [expr {[lindex $point 0] * 1e12}]
    }
} -result {-5.0 5.0 15.0 95.0}

test pwl-garbled {crossing times that do not rise, or that do not match the levels, are refused} -body {
    list [failure {aged_sense::playback::pwl 0.0 {20e-12 10e-12} {0.18 0.36} 0.0 1.8}] \
        [failure {aged_sense::playback::pwl 0.0 {10e-12} {0.18 0.36} 0.0 1.8}]
} -result {{waveform crossing times do not rise at level 1: 20e-12 10e-12} {a waveform needs as many crossing times as levels, at least two: 1 times, 2 levels}}

proc delays {total own} {
    aged_sense::playback::judge [dict create play_total $total cell_total 0.1 play_own $own cell_own 0.1]
}

test bound-just-past {a receiver delay 5.1% off fails and 4.9% passes, on each delay} -body {
    lmap pair {{0.1051 0.1} {0.1049 0.1} {0.1 0.0949} {0.1 0.0951}} {
        lmap entry [delays {*}$pair] {expr {[dict get $entry ratio] > 1.0}}
    }
} -result {{1 0} {0 0} {0 1} {0 0}}

test bound-floor {2.1 ps off a 20 ps receiver delay fails, 1.9 ps passes} -body {
    lmap own {0.0221 0.0219} {
        set entry [lindex [aged_sense::playback::judge [dict create play_total 0.1 cell_total 0.1 play_own $own cell_own 0.02]] 1]
        expr {[dict get $entry ratio] > 1.0}
    }
} -result {1 0}

test worst-both-orders {the worst entry is the one furthest past its allowance, in either order} -body {
    set small [dict create delay total ratio 0.4]
    set large [dict create delay own ratio 1.3]
    list [dict get [aged_sense::worst_entry [list $small $large]] delay] [dict get [aged_sense::worst_entry [list $large $small]] delay]
} -result {own own}

test missing-measurements {a driver without its measurements fails with a clear error} -body {
    set saved $::aged_sense::build
    set ::aged_sense::build [scratch playback-missing]
    foreach folder {cells arcs} {
        file mkdir [file join $::aged_sense::build $folder]
        foreach cell {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__nand2_1} {
            file copy build/$folder/$cell.tcl [file join $::aged_sense::build $folder]
        }
    }
    set result [failure {aged_sense::playback::cell sky130_fd_sc_hd__buf_2 tt {}}]
    set ::aged_sense::build $saved
    set result
} -match glob -result "measurements of sky130_fd_sc_hd__buf_2 at corner tt (run char_cell first) not found: *"

test no-waveform {a table without ECSM waveform cannot be played back} -body {
    set measured [aged_sense::read_dict build/meas/tt/sky130_fd_sc_hd__ebufn_2.tcl meas]
    set receiverMeasured [aged_sense::read_dict build/meas/tt/sky130_fd_sc_hd__nand2_1.tcl meas]
    set spec [lindex [lmap spec [aged_sense::char::table_specs [dict get [aged_sense::arc_record sky130_fd_sc_hd__ebufn_2] arcs]] {
        if {[dict get $spec type] ne "three_state_disable"} continue
        set spec
    }] 0]
    failure {aged_sense::playback::point_deck [aged_sense::cell_record sky130_fd_sc_hd__ebufn_2] $spec \
        [aged_sense::cell_record sky130_fd_sc_hd__nand2_1] $measured $receiverMeasured 0.1 0.01 tt playback}
} -match glob -result {sky130_fd_sc_hd__ebufn_2 TE_B Z A=0 rise three_state_disable: no ECSM waveform to play back}

set a21oi sky130_fd_sc_hd__a21oi_1
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]

# Exclusion entries of a21oi_1 arcs to Y, in the order given, as the held-out bench writes them
proc left_out {args} {
    if {[llength $args] == 0} {
        return {}
    }
    dict create $::a21oi [lmap pin $args {list $pin Y combinational delay "held-out miss" heldout}]
}

# The arcs of a21oi_1 come in the order A1, A2, B1, each with its falling output first
test driver-spec-excluded {the driver table skips excluded arcs, given in either order, and is nothing once every arc is excluded} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch playback-excluded]
    try {
        define_cell $a21oi -netlist cells/$a21oi.spice -mirror
        discover_arcs $a21oi -jobs $jobs
        set specs [aged_sense::char::table_specs [dict get [aged_sense::arc_record $a21oi] arcs]]
        set result {}
        foreach pins {{} A1 {A1 A2} {A2 A1} {A1 A2 B1} {B1 A2 A1}} {
            set spec [aged_sense::playback::driver_spec $a21oi [left_out {*}$pins]]
            if {$spec ne "" && $spec ni $specs} {
                error "driver_spec returned no table spec of $a21oi: $spec"
            }
            lappend result [expr {$spec eq "" ? "" : [dict get $spec key]}]
        }
    } finally {
        set aged_sense::build $saved
    }
    set result
} -result {{A1 Y A2=1,B1=0 fall combinational} {A2 Y A1=1,B1=0 fall combinational} {B1 Y A1=0,A2=0 fall combinational} {B1 Y A1=0,A2=0 fall combinational} {} {}}

# One cell drives at a time, at three held-out points; a cell left out whole at a corner drives nothing
test flow-playback {every cell written at both corners drove at three points, each miss is left out and listed} -body {
    set problems {}
    foreach corner {tt tt_bti_10y} {
        set report [aged_sense::read_dict build/checks/$corner/playback.tcl playback]
        set excluded [aged_sense::read_dict build/checks/$corner/excluded.tcl excluded]
        foreach cell [built_cells $corner] {
            set spec [aged_sense::playback::driver_spec $cell $excluded]
            set entries [dict get $report $cell]
            if {$spec eq ""} {
                continue
            }
            if {[llength $entries] != 6} {
                lappend problems "$corner $cell: [llength $entries] delays"
            }
            set worst [aged_sense::worst_entry $entries]
            if {[dict get $worst ratio] > 1.0 && [lsearch -exact [lmap entry [dict get $excluded $cell] {lindex $entry 5}] playback] < 0} {
                lappend problems "$corner $cell: a playback miss that is not left out"
            }
        }
    }
    set problems
} -result {}

cleanupTests
