# The SG13G2 twins that make signoff-all alone builds: the three-state twin and its view

source [file join [file dirname [file dirname [file normalize [info script]]]] common.tcl]
source [file join $root checks view.tcl]
set corner sg13g2_typ
set ebufn sg13g2_ebufn_2

test flow-twin-ebufn {the build holds the three-state twin} -body {
    set cells [dict get [aged_sense::read_dict [aged_sense::build_path checks $corner flow.tcl] "flow record of $corner"] cells]
    expr {$ebufn in $cells}
} -result 1

test flow-twin-view {the twin view holds the released ebufn_2 tables at the external index} -body {
    aged_sense::kit::select ihp-sg13g2
    set problems [aged_sense::view::problems [aged_sense::build_path lib $corner aged_sense_$corner.lib] [aged_sense::view::path $corner]]
    aged_sense::kit::select sky130hd
    set problems
} -result {}

cleanupTests
