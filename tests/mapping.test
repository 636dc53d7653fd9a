# Mapping bench: Yosys maps tests/cases/mapping.v with each library, and OpenSTA times it

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks mapping.tcl]

test flow-library {Yosys maps the design with the flow's library and OpenSTA reports its worst path} -body {
    set result [mapping_run build/lib/tt/aged_sense_tt.lib $cases/mapping.v [scratch mapping-flow]]
    expr {[dict get $result arrival] > 0}
} -result 1

test complete-library {with an inverter and a NAND the same bench maps and times the design} -body {
    set result [mapping_run $cases/nand_inverter.lib $cases/mapping.v [scratch mapping-nand]]
    list [dict get $result kinds] [expr {[dict get $result arrival] > 0}]
} -result {{case_inv case_nand2} 1}

test missing-library {a missing library fails} -body {
    failure {mapping_run $cases/nothing_here.lib $cases/mapping.v [scratch mapping-missing]}
} -match glob -result {library not found: *nothing_here.lib}

test missing-design {a missing design fails} -body {
    failure {mapping_run $cases/nand_inverter.lib $cases/nothing_here.v [scratch mapping-missing]}
} -match glob -result {design not found: *nothing_here.v}

cleanupTests
