# Convergence at the four grid corners: halving step share and reltol moves little

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::aged_sense::build [scratch convergence]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]

test convergence-corners {delay, transition, every ECSM crossing and the energy move by less than 0.2 ps, 1 fJ or 0.5% at every corner of every table} -body {
    foreach cell $flowCells {
        define_cell $cell -netlist cells/$cell.spice -mirror
    }
    discover_arcs $flowCells -jobs $jobs
    set moves [aged_sense::check_convergence $flowCells -corner tt -jobs $jobs]
    set problems {}
    set count 0
    dict for {cell list} $moves {
        foreach move $list {
            incr count
            if {![aged_sense::char::converged [dict get $move move] [dict get $move halved] [dict get $move field]]} {
                lappend problems "$cell $move"
            }
        }
    }
    # Four corners of 72 tables: delay, transition and nine ECSM crossings, the energy of the 62
    # combinational ones and of dfrtp_1's six, and delay and transition for the two disable tables
    list $count $problems
} -result {3368 {}}

test convergence-just-past {0.19 ps passes and 0.21 ps fails on a small delay, 0.49% and 0.51% on a large one} -body {
    list [aged_sense::char::converged 0.00019 0.02] [aged_sense::char::converged 0.00021 0.02] \
        [aged_sense::char::converged -0.00021 0.02] [aged_sense::char::converged 0.0049 1.0] [aged_sense::char::converged 0.0051 1.0]
} -result {1 0 0 1 0}

test convergence-energy-just-past {0.9 fJ passes and 1.1 fJ fails on a small energy, 0.49% and 0.51% on a large one} -body {
    list [aged_sense::char::converged 0.0009 0.004 energy] [aged_sense::char::converged 0.0011 0.004 energy] \
        [aged_sense::char::converged 0.0049 1.0 energy] [aged_sense::char::converged 0.0051 1.0 energy]
} -result {1 0 1 0}

cleanupTests
