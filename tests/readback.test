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

cleanupTests
