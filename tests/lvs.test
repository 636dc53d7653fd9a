# define_cell -mirror of the storage cells through netgen, and their model include

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::aged_sense::build [scratch lvs]
set dfxtp sky130_fd_sc_hd__dfxtp_1
set dlxtp sky130_fd_sc_hd__dlxtp_1
set storageCells [list $dfxtp sky130_fd_sc_hd__dfrtp_1 $dlxtp]

# A stand-in for netgen at a path of its own, which runs the given shell lines with the arguments
# that netgen would get
proc fake_netgen {name lines} {
    set path [file join [scratch lvs-$name] netgen]
    write_text $path "#!/bin/sh\n[join $lines \n]\n"
    file attributes $path -permissions 0755
    return $path
}

proc with_netgen {path script} {
    set saved $::aged_sense::lvs::netgen
    set ::aged_sense::lvs::netgen $path
    set status [catch {uplevel 1 $script} message]
    set ::aged_sense::lvs::netgen $saved
    if {$status} {
        return $message
    }
    return "no error"
}

test storage-cells-accepted {the three storage cells mirror the kit through netgen} -body {
    foreach cell $storageCells {
        define_cell $cell -netlist cells/$cell.spice -mirror
    }
    lmap cell $storageCells {read_text [file join $::aged_sense::build cells $cell.mirror]}
} -result [lmap cell $storageCells {
    format "mirror of %s against the kit netlist: every device within 1%%, each matched uniquely by netgen\n" $cell
}]

test storage-run-folder {netgen's files lie in the cell's folder under the build} -body {
    define_cell $dfxtp -netlist cells/$dfxtp.spice -mirror
    lsort [glob -tails -directory [file join $::aged_sense::build cells $dfxtp.lvs] *]
} -result {kit.spice netgen.log ours.spice report.out result.tcl run.tcl setup.tcl}

test tolerance-after-kit-setup {the tolerance is set after the kit's setup file, on every device class} -body {
    set setup [read_text [file join $::aged_sense::build cells $dfxtp.lvs setup.tcl]]
    list [regexp {^[^\n]*\nsource [^\n]*/sky130A_setup.tcl\nforeach model} $setup] \
        [regexp -all {tolerance \{w 0.00995024875621890\d*\} \{l 0.00995024875621890\d*\}} $setup]
} -result {1 1}

test width-plus-2p0 {a pass device 2% wider than the kit's is refused with both values} -body {
    failure {define_cell $dfxtp -netlist $cases/dfxtp_width_plus_2p0.spice -mirror}
} -match glob -result "*Xn_slave_pass: sky130_fd_pr__special_nfet_01v8 w = 0.3672 um, kit X13 w = 0.36 um (2.000% off, limit 1%)*"

test width-plus-2p0-report {the refused mirror leaves its report with the difference} -body {
    catch {define_cell $dfxtp -netlist $cases/dfxtp_width_plus_2p0.spice -mirror}
    read_text [file join $::aged_sense::build cells $dfxtp.mirror]
} -match glob -result "mirror of $dfxtp against the kit netlist: 1 differences\nXn_slave_pass: *"

# netgen holds 2|a-b|/(a+b) to its bound, so at a bound of 1% it would pass this device
test width-plus-1p004 {a width 1.004% over the kit's is refused} -body {
    failure {define_cell $dfxtp -netlist $cases/dfxtp_width_plus_1p004.spice -mirror}
} -match glob -result "*Xn_out: sky130_fd_pr__nfet_01v8 w = 0.656526 um, kit X23 w = 0.65 um (1.004% off, limit 1%)*"

test width-minus-0p99 {a width 0.99% under the kit's passes, although netgen lists it under the bound set after the kit's} -body {
    define_cell $dfxtp -netlist $cases/dfxtp_width_minus_0p99.spice -mirror
    set report [read_text [file join $::aged_sense::build cells $dfxtp.lvs report.out]]
    list [regexp {Property errors were found} $report] [regexp {w circuit1: 0.64355 +circuit2: 0.65 +\(delta=[0-9.]+%, cutoff=0.995%\)} $report]
} -result {1 1}

test swapped-pass {a master pass gate with its clock nets exchanged is refused, naming both devices} -body {
    failure {define_cell $dfxtp -netlist $cases/dfxtp_swapped_pass.spice -mirror}
} -match glob -result "*netgen: Netlists do not match.*devices Xn_master_pass (sky130_fd_pr__special_nfet_01v8): connected unlike kit devices X17 (sky130_fd_pr__special_nfet_01v8)*devices Xp_master_pass (sky130_fd_pr__pfet_01v8_hvt): connected unlike kit devices X4 (sky130_fd_pr__pfet_01v8_hvt)*"

test split-finger {a device written as two parallel fingers is refused, though netgen merges them} -body {
    failure {define_cell $dfxtp -netlist $cases/dfxtp_split_finger.spice -mirror}
} -match glob -result "*sky130_fd_pr__nfet_01v8: 9 devices, the kit has 8"

test port-order {a port order unlike the kit's is refused, though netgen matches pins by name} -body {
    failure {define_cell $dfxtp -netlist $cases/dfxtp_port_order.spice -mirror}
} -match glob -result "*port order CLK D Q VGND VNB VPB VPWR differs from the kit's CLK D VGND VNB VPB VPWR Q"

test garbled-final-result {a final result that is no known sentence fails} -body {
    set netgen [fake_netgen garbled {
        {netgen "$@" || exit $?}
        {sed -i 's/^Final result:.*/Final result: Netlists compared./' "$(dirname "$3")/report.out"}
    }]
    with_netgen $netgen {define_cell $dfxtp -netlist cells/$dfxtp.spice -mirror}
} -match glob -result "netgen report */$dfxtp.lvs/report.out cannot be read: final result line 'Netlists compared.'"

test garbled-result-list {a list result that is no Tcl list fails} -body {
    set netgen [fake_netgen unbalanced {
        {netgen "$@" || exit $?}
        {printf '\173' >> "$(dirname "$3")/result.tcl"}
    }]
    with_netgen $netgen {define_cell $dfxtp -netlist cells/$dfxtp.spice -mirror}
} -match glob -result "netgen result */$dfxtp.lvs/result.tcl cannot be read: it is not a list"

test setup-error {a setup line that netgen reports and goes past fails the run} -body {
    set netgen [fake_netgen setup {
        {echo "Error $(dirname "$3")/setup.tcl:3 (ignoring), invalid command name \"property\""}
        {netgen "$@"}
    }]
    with_netgen $netgen {define_cell $dfxtp -netlist cells/$dfxtp.spice -mirror}
} -match glob -result "netgen failed: 'Error */setup.tcl:3 (ignoring), invalid command name \"property\"' in */netgen.log"

test silent-netgen {a netgen that only prints its last line fails} -body {
    with_netgen [fake_netgen silent {{echo "LVS Done."}}] {define_cell $dfxtp -netlist cells/$dfxtp.spice -mirror}
} -match glob -result "netgen set no tolerance on sky130_fd_pr__nfet_01v8 of circuit 1, see */$dfxtp.lvs/netgen.log"

test crashed-netgen {a netgen that dies fails} -body {
    with_netgen [fake_netgen crashed {{kill -SEGV $$}}] {define_cell $dfxtp -netlist cells/$dfxtp.spice -mirror}
} -match glob -result "netgen failed (*), see */$dfxtp.lvs/netgen.log"

test missing-netgen {a netgen that is not installed fails} -body {
    with_netgen [file join [scratch lvs-missing] netgen] {define_cell $dfxtp -netlist cells/$dfxtp.spice -mirror}
} -match glob -result "netgen not found: */lvs-missing/netgen"

test loop-free-unchanged {a cell without a loop keeps the grouping mirror and runs no netgen} -body {
    set cell sky130_fd_sc_hd__a21oi_1
    with_netgen [file join [scratch lvs-missing] netgen] {define_cell $cell -netlist cells/$cell.spice -mirror}
    list [read_text [file join $::aged_sense::build cells $cell.mirror]] [file exists [file join $::aged_sense::build cells $cell.lvs]]
} -result [list "mirror of sky130_fd_sc_hd__a21oi_1 against the kit netlist: every device within 1%\n" 0]

# With GATE high and D low, only the special pass device pulls the latch node low
test storage-include-op {the model include holds the special nfet, and a transparent dlxtp_1 passes D low through it} -body {
    set ::aged_sense::build [scratch lvs-models]
    define_cell $dlxtp -netlist cells/$dlxtp.spice -mirror
    set include [aged_sense::models::location]
    set devices [aged_sense::models::devices $include]
    set folder [aged_sense::build_path runs op $dlxtp]
    write_text [file join $folder deck.sp] [join [list "* operating point of a transparent dlxtp_1 with D low" \
        ".include \"[file normalize $include]\"" \
        ".include \"[file normalize [aged_sense::build_path netlist tt $dlxtp.spice]]\"" ".temp 25" \
        "Vpower vpower 0 1.8" "Vd d 0 0" "Vgate gate 0 1.8" \
        "Xcell d gate 0 0 vpower vpower q $dlxtp" \
        ".control" "op" "print v(q) v(xcell.latch)" ".endc" ".end"] \n]\n
    exec ngspice -b [file join $folder deck.sp] > [file join $folder run.log] 2>@1
    set log [read_text [file join $folder run.log]]
    if {![regexp -line {^v\(q\) = (\S+)$} $log -> q] || ![regexp -line {^v\(xcell.latch\) = (\S+)$} $log -> latch]} {
        error "no operating point in [file join $folder run.log]"
    }
    list [expr {"sky130_fd_pr__special_nfet_01v8" in $devices}] [expr {$q < 0.01}] [expr {$latch < 0.01}]
} -cleanup {
    set ::aged_sense::build [scratch lvs]
} -result {1 1 1}

cleanupTests
