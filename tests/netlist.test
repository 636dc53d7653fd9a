# define_cell: reading netlists and the mirror comparison

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::aged_sense::build [scratch netlist]
set a21oi sky130_fd_sc_hd__a21oi_1

test mirror-flow-cells {both flow netlists mirror the kit} -body {
    foreach cell $flowCells {
        define_cell $cell -netlist cells/$cell.spice -mirror
    }
    read_text [file join $::aged_sense::build cells $a21oi.mirror]
} -match glob -result "*every device within 1%*"

test mirror-width-plus-1p2 {a width 1.2% over the kit's fails and names both values} -body {
    failure {define_cell $a21oi -netlist $cases/a21oi_width_plus_1p2.spice -mirror}
} -match glob -result "*Xn_b1: nmos gated by B1 at stack position 0 w = 0.6578 um, kit X3 w = 0.65 um (1.20% off*"

test mirror-width-minus-1p2 {a width 1.2% under the kit's fails} -body {
    failure {define_cell $a21oi -netlist $cases/a21oi_width_minus_1p2.spice -mirror}
} -match glob -result "*Xn_b1: * w = 0.6422 um, kit X3 w = 0.65 um (1.20% off*"

test mirror-width-plus-0p8 {a width 0.8% over the kit's passes} -body {
    define_cell $a21oi -netlist $cases/a21oi_width_plus_0p8.spice -mirror
} -result $a21oi

test mirror-length-minus-0p8 {a length 0.8% under the kit's passes} -body {
    define_cell $a21oi -netlist $cases/a21oi_length_minus_0p8.spice -mirror
} -result $a21oi

test mirror-stack-order {devices swapped in their stack are reported by position} -body {
    failure {define_cell $a21oi -netlist $cases/a21oi_swapped_stack.spice -mirror}
} -match glob -result "*nmos gated by A1 at stack position 0 has no kit counterpart*"

test mirror-report-written {a failed mirror leaves its report with every difference} -body {
    catch {define_cell $a21oi -netlist $cases/a21oi_width_plus_1p2.spice -mirror}
    read_text [file join $::aged_sense::build cells $a21oi.mirror]
} -match glob -result "*1 differences*Xn_b1*"

test missing-file {a missing netlist file ends with a clear error} -body {
    failure {define_cell $a21oi -netlist $cases/nothing_here.spice -mirror}
} -match glob -result "netlist file not found: *nothing_here.spice"

test missing-subckt {a file without the cell's subcircuit ends with a clear error} -body {
    failure {define_cell sky130_fd_sc_hd__inv_8 -netlist cells/$a21oi.spice}
} -match glob -result "*: no subcircuit sky130_fd_sc_hd__inv_8"

test unclosed-subckt {a subcircuit without .ends is refused} -body {
    failure {define_cell sky130_fd_sc_hd__inv_8 -netlist $cases/no_ends.spice}
} -match glob -result "*has no .ends"

test unknown-model {an unknown device model is named with its line} -body {
    failure {define_cell $a21oi -netlist $cases/a21oi_unknown_model.spice}
} -match glob -result "*a21oi_unknown_model.spice line 5: unknown device model nokit_nfet_01v8"

test garbled-width {a width that is no number is named with its line} -body {
    failure {define_cell $a21oi -netlist $cases/a21oi_garbled_width.spice}
} -match glob -result "*line 5: w is not a number: '0.6x5'"

test short-line {a device line without its model is refused} -body {
    failure {define_cell $a21oi -netlist $cases/a21oi_short_line.spice}
} -match glob -result "*line 5: a transistor needs drain, gate, source, bulk and a model*"

test failed-define-writes-nothing {a refused netlist leaves no cell record} -body {
    set folder [scratch netlist-nothing]
    set ::aged_sense::build $folder
    catch {define_cell $a21oi -netlist $cases/a21oi_width_plus_1p2.spice -mirror}
    set found [file exists [file join $folder cells $a21oi.tcl]]
    set ::aged_sense::build [scratch netlist]
    set found
} -result 0

test loop-refused {a cell whose components form a loop is refused} -body {
    failure {define_cell looped -netlist $cases/looped.spice}
} -match glob -result "looped: its components form a loop*"

test si-suffixes {sizes with suffixes are read as ngspice reads them} -body {
    list [aged_sense::netlist::number 650000u] [aged_sense::netlist::number 1e+06u] [aged_sense::netlist::number 0.15] [failure {aged_sense::netlist::number 1.5q}]
} -result {0.65 1.0 0.15 {not a number: '1.5q'}}

test unknown-option {an unknown option is refused} -body {
    failure {define_cell $a21oi -netlst cells/$a21oi.spice}
} -match glob -result "define_cell: unknown option '-netlst'*"

cleanupTests
