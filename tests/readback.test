# ECSM read-back of the written library against the held-out runs

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks ecsm_readback.tcl]

test flow-library-waveforms {the written waveforms of the fresh and 10-year libraries agree with every held-out run} -body {
    concat [aged_sense::readback::problems tt build/lib/tt/aged_sense_tt.lib] \
        [aged_sense::readback::problems tt_bti_10y build/lib/tt_bti_10y/aged_sense_tt_bti_10y.lib]
} -result {}

test sample-waveforms {the sample's waveforms agree with the held-out runs, and a cell that the sample lacks fails} -body {
    set sample build/lib/sample/aged_sense_tt_xnor2_1.lib
    list [aged_sense::readback::problems tt $sample sky130_fd_sc_hd__xnor2_1] \
        [aged_sense::readback::problems tt $sample {sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__inv_1}]
} -match glob -result {{} {{*has no cell sky130_fd_sc_hd__inv_1}}}

test missing-library {a missing library fails} -body {
    aged_sense::readback::problems tt $cases/nothing_here.lib
} -match glob -result {{library not found: *nothing_here.lib}}

test interpolate-grid {read-back waveforms are interpolated on the grid they span, off the grid in both axes} -body {
    set found {}
    foreach slew {0.1 1.0} {
        foreach load {0.01 0.1} {
            set times {}
            foreach level {1 2 3 4 5 6 7 8 9} {
                lappend times [expr {$level * 0.01 + $slew + 10 * $load}]
            }
            lappend found $slew $load $times
        }
    }
    set crossings [dict get [aged_sense::readback::interpolate $found 0.4 0.04] crossings]
    format %.4f [lindex $crossings 0]
} -result 0.8100

test interpolate-hole {a grid with a missing waveform is refused} -body {
    failure {aged_sense::readback::interpolate {0.1 0.01 {1 2 3 4 5 6 7 8 9} 1.0 0.1 {1 2 3 4 5 6 7 8 9}} 0.4 0.04}
} -result {ecsm_waveform groups do not cover the grid: none at slew 0.1, load 0.1}

# The written ebufn_2 with its Z rise and fall capacitances set to zero, so that the read-back looks
# its waveforms up at the capacitor outside the pin, about 3 fF light of where OpenSTA would
test pin-capacitance-index {the read-back of ebufn_2 looks up at the written index, and misses where the pin's capacitance is left out} -body {
    set ebufn sky130_fd_sc_hd__ebufn_2

    # The library of the measured cells, since the nets of the path bench leave ebufn_2 out of the release
    set library build/checks/tt/onestage/measured.lib
    set text [read_text $library]
    set start [string first "cell (\"$ebufn\")" $text]
    set at [string first "pin (\"Z\")" $text $start]
    set end [string first "timing ()" $text $at]
    set pin [regsub -all {(rise|fall)_capacitance : [0-9.]+ ;} [string range $text $at $end] {\1_capacitance : 0.0000000 ;}]
    set doctored [write_text [file join [scratch readback-pin] doctored.lib] [string replace $text $at $end $pin]]
    set problems [aged_sense::readback::problems tt $doctored $ebufn]
    list [aged_sense::readback::problems tt $library $ebufn] [expr {[llength $problems] > 0}] \
        [llength [lsearch -all -inline -not -glob $problems "$ebufn *"]]
} -result {{} 1 0}

test written-capacitance {a plain output has none, a three-state output without one and a garbled value fail} -body {
    set body [aged_sense::kit::parse_liberty {
        pin ("Y") { direction : output ; }
        pin ("Z") { direction : output ; three_state : "TE_B" ; rise_capacitance : 0.0031700 ; }
        pin ("W") { direction : output ; rise_capacitance : x ; }
    }]
    list [aged_sense::readback::written_capacitance $body Y rise] [aged_sense::readback::written_capacitance $body Z rise] \
        [failure {aged_sense::readback::written_capacitance $body Z fall}] [failure {aged_sense::readback::written_capacitance $body W rise}] \
        [failure {aged_sense::readback::written_capacitance $body V rise}]
} -result {0.0 0.00317 {the three-state output Z has no fall_capacitance} {the rise_capacitance of W is not a number: 'x'} {no output pin V}}

cleanupTests
