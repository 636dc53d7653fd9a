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

test mirror-nand2-plus-1p2 {a nand2_1 pull-up 1.2% wider than the kit's is refused} -body {
    failure {define_cell sky130_fd_sc_hd__nand2_1 -netlist $cases/nand2_width_plus_1p2.spice -mirror}
} -match glob -result "*Xp_b: pmos gated by B at stack position 0 w = 1.012 um, kit X1 w = 1 um (1.20% off*"

test mirror-nand2-minus-0p8 {a nand2_1 pull-down 0.8% narrower than the kit's passes} -body {
    define_cell sky130_fd_sc_hd__nand2_1 -netlist $cases/nand2_width_minus_0p8.spice -mirror
} -result sky130_fd_sc_hd__nand2_1

test mirror-inv1-plus-1p2 {an inv_1 pull-down 1.2% wider than the kit's is refused} -body {
    failure {define_cell sky130_fd_sc_hd__inv_1 -netlist $cases/inv1_width_plus_1p2.spice -mirror}
} -match glob -result "*Xn: nmos gated by A at stack position 0 w = 0.6578 um, kit X0 w = 0.65 um (1.20% off*"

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
} -match glob -result "*a21oi_unknown_model.spice line 5: device model nokit_nfet_01v8 is not one of kit sky130hd, whose devices are *"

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

test loop-refused {a cell whose loop fits neither storage form is refused with its state graph} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch netlist-looped]
    try {
        define_cell looped -netlist $cases/looped.spice
        failure {aged_sense::switch::analyse [aged_sense::cell_record looped]}
    } finally {
        set aged_sense::build $saved
    }
} -match glob -result "looped fits neither an ff nor a latch form; its state graph (3 changes) is in *looped.graph:*A=1 Y=0: A fall gives Y=0*"

test si-suffixes {sizes with suffixes are read as ngspice reads them} -body {
    list [aged_sense::netlist::number 650000u] [aged_sense::netlist::number 1e+06u] [aged_sense::netlist::number 0.15] [failure {aged_sense::netlist::number 1.5q}]
} -result {0.65 1.0 0.15 {not a number: '1.5q'}}

test si-suffix-mil {a mil is 25.4 um, read before the milli suffix} -body {
    lmap text {2mil 2m 2meg} {format %.6g [aged_sense::netlist::number $text]}
} -result {5.08e-05 0.002 2e+06}

test si-suffix-femto {f scales by 1e-15, a by 1e-18} -body {
    lmap text {3f 3fF 3a} {format %.6g [aged_sense::netlist::number $text]}
} -result {3e-15 3e-15 3e-18}

# Fingers of one inverter pull-down, written as the kit writes them, each with its changes
proc fingers {args} {
    set devices {}
    set serial 0
    foreach change $args {
        lappend devices [dict merge [dict create name X[incr serial] model sky130_fd_pr__nfet_01v8 kind nmos \
            drain Y gate A source VGND bulk VNB w 0.65 l 0.15 m 1] $change]
    }
    return $devices
}

proc merged {devices {shifts {}}} {
    lmap device [aged_sense::netlist::merge_fingers $devices $shifts] {
        list [dict get $device name] [dict get $device m] [dict get $device fingers]
    }
}

test merge-agreeing {fingers on the same nets with the same W and L become one device} -body {
    merged [fingers {} {} {} {}]
} -result {{X1 4 {X1 X2 X3 X4}}}

test merge-length {fingers that differ in L stay apart} -body {
    merged [fingers {} {l 0.3}]
} -result {{X1 1 X1} {X2 1 X2}}

test merge-width {fingers that differ in W stay apart} -body {
    merged [fingers {} {w 0.42}]
} -result {{X1 1 X1} {X2 1 X2}}

test merge-one-net {fingers that differ in one net stay apart, each net in turn} -body {
    lmap change {{drain pull_down} {gate B} {source stack} {bulk VPB}} {
        llength [merged [fingers {} $change]]
    }
} -result {2 2 2 2}

test merge-aged-shifts {aged fingers merge only where their shifts agree} -body {
    set devices [fingers {} {} {} {}]
    list [merged $devices {X1 0.05 X2 0.05 X3 0.04 X4 0.04}] [merged $devices {X1 0.05 X2 0.05 X3 0.05 X4 0.05}]
} -result {{{X1 2 {X1 X2}} {X3 2 {X3 X4}}} {{X1 4 {X1 X2 X3 X4}}}}

test corner-netlist-lines {a merged device is written with m, each shifted one behind its own gate source} -body {
    set pmos {model sky130_fd_pr__pfet_01v8_hvt kind pmos source VPWR bulk VPB w 1.0}
    set record [dict create name inv ports {A VGND VNB VPB VPWR Y} \
        devices [fingers {} {} [dict merge $pmos {name P1}] [dict merge $pmos {name P2}]]]
    set text [aged_sense::netlist::corner_netlist $record "a test netlist" {P1 0.05 P2 0.04}]
    lrange [split [string trim $text] \n] 2 end
} -result {{X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2} {P1 Y p1_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15} {P2 Y p2_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15} {Vshift_p1 p1_gate A DC 5.000000e-02} {Vshift_p2 p2_gate A DC 4.000000e-02} .ends}

test fresh-netlist-merged {define_cell writes the fresh o211ai_4 netlist with its 32 fingers as 12 devices} -body {
    define_cell sky130_fd_sc_hd__o211ai_4 -netlist cells/sky130_fd_sc_hd__o211ai_4.spice
    set text [read_text [file join $::aged_sense::build netlist tt sky130_fd_sc_hd__o211ai_4.spice]]
    list [regexp -all -line {^X} $text] [regexp -all -line { m=4$} $text] [regexp -all -line { m=2$} $text] \
        [string match "* generated by define_cell from cells/sky130_fd_sc_hd__o211ai_4.spice*" $text]
} -result {12 6 2 1}

test cell-multiplier-refused {a cell netlist with m on a device is refused, since the mirror compares fingers} -body {
    set file [write_text [file join [scratch netlist-multiplier] inv.spice] \
        ".subckt inv A VGND VNB VPB VPWR Y\nXn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2\nXp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n"]
    failure {define_cell inv -netlist $file}
} -match glob -result "*inv.spice line 2: m=2 is not read in a cell netlist; write each finger as a device"

test unknown-option {an unknown option is refused} -body {
    failure {define_cell $a21oi -netlst cells/$a21oi.spice}
} -match glob -result "define_cell: unknown option '-netlst'*"

cleanupTests
