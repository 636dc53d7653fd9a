# Confirmation runs of discover_arcs

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::aged_sense::build [scratch confirm]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]

test unconfirmed-stops {a rising output that stops short of 90% stops discover_arcs with arc and state named} -body {
    define_cell sky130_fd_sc_hd__buf_1 -netlist $cases/weak_pull_up.spice
    failure {discover_arcs sky130_fd_sc_hd__buf_1 -jobs $jobs}
} -match glob -result "discover_arcs failed:*sky130_fd_sc_hd__buf_1: 2 sensitisations not confirmed:*combinational arc sky130_fd_sc_hd__buf_1 A in state (no side inputs), rise input to rise output: the output did not cross 10% and 90% that way in *confirm/deck.sp*fall input to fall output: the output did not cross*"

test unconfirmed-writes-nothing {an unconfirmed cell leaves no arc file, but its kit comparison} -body {
    list [file exists [file join $::aged_sense::build arcs sky130_fd_sc_hd__buf_1.tcl]] \
        [file exists [file join $::aged_sense::build arcs sky130_fd_sc_hd__buf_1.kitdiff]]
} -result {0 1}

test ebufn-confirms {every ebufn_2 sensitisation confirms, the disable arcs by their holding current} -body {
    define_cell sky130_fd_sc_hd__ebufn_2 -netlist cells/sky130_fd_sc_hd__ebufn_2.spice -mirror
    set arcs [dict get [discover_arcs sky130_fd_sc_hd__ebufn_2 -jobs $jobs] sky130_fd_sc_hd__ebufn_2]
    set log [read_text [file join $::aged_sense::build runs tt sky130_fd_sc_hd__ebufn_2 confirm run.log]]
    list [llength $arcs] [llength [regexp -all -inline -line {^h_p\d+ } $log]] [llength [regexp -all -inline -line {^u_p\d+ } $log]]
} -result {3 2 4}

cleanupTests
