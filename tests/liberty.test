# The OpenSTA read that stands in for signoff's while its disable groups are open

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks opensta_read.tcl]

test flow-libraries {the fresh and 10-year libraries read with no warning but 1210 on their disable groups} -body {
    concat [opensta_problems build/lib/tt/aged_sense_tt.lib] [opensta_problems build/lib/tt_nbti_10y/aged_sense_tt_nbti_10y.lib]
} -result {}

test disable-delay-only {a disable group with delay tables only passes} -body {
    opensta_problems $cases/disable_delay_only.lib
} -result {}

test combinational-missing-transition {the same warning on a combinational group fails} -body {
    opensta_problems $cases/missing_transition.lib
} -match glob -result {{Warning 1210: *missing_transition.lib line 40, missing rise_transition.}}

test garbled-library {a library OpenSTA cannot parse fails} -body {
    join [opensta_problems $cases/garbled.lib] \n
} -match glob -result {*syntax error*}

test missing-library {a missing library fails} -body {
    opensta_problems $cases/nothing_here.lib
} -match glob -result {{library not found: *nothing_here.lib}}

cleanupTests
