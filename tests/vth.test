# Threshold sweep of the aged netlists, against the requested shifts and against hand values

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks vth.tcl]
set xnor sky130_fd_sc_hd__xnor2_1
set a21oi sky130_fd_sc_hd__a21oi_1

proc row {kind expected move} {
    return [dict create cell hand device X kind $kind expected $expected move $move]
}

# The nine cells' 100 fingers are 60 devices once merged
test flow-10y {every PMOS and NMOS of the 10-year netlists moves by its requested shift} -body {
    set rows [aged_sense::vth::sweep tt_bti_10y [stateless $flowCells] [scratch vth-flow]]
    foreach kind {pmos nmos} {
        set worst 0.0
        foreach row $rows {
            if {[dict get $row kind] eq $kind} {
                set worst [expr {max($worst, abs([dict get $row move] - [dict get $row expected]))}]
            }
        }
        set largest [aged_sense::vth::largest $rows $kind]
        puts [format "%s: %d devices, largest requested %.2f mV (measured %.2f mV), worst difference %.3f mV" $kind \
            [llength [lmap entry $rows {if {[dict get $entry kind] ne $kind} continue; set entry}]] \
            [expr {[dict get $largest expected] * 1000}] [expr {[dict get $largest move] * 1000}] [expr {$worst * 1000}]]
    }
    list [llength $rows] [aged_sense::vth::problems $rows] \
        [lmap kind {pmos nmos} {expr {[dict get [aged_sense::vth::largest $rows $kind] expected] > 0.01}}]
} -result {62 {} {1 1}}

test bounds-just-past {1.1 mV or 2.1% off fails, 0.9 mV or 1.9% passes, for either kind and either side} -body {
    lmap kind {pmos nmos} {
        set rows [list [row $kind 0.010 0.0111] [row $kind 0.010 0.0109] [row $kind 0.100 0.0979] [row $kind 0.100 0.0981] \
            [row $kind 0.0 -0.0011] [row $kind 0.0 0.0009]]
        lmap row $rows {llength [aged_sense::vth::problems [list $row]]}
    }
} -result {{1 0 1 0 1 0} {1 0 1 0 1 0}}

test largest-both-orders {the largest requested shift of a kind is picked from unequal values in either order} -body {
    set rows [list [dict replace [row nmos 0.012 0.012] device Xn0] [dict replace [row nmos 0.018 0.018] device Xn1] \
        [dict replace [row pmos 0.050 0.050] device Xp0]]
    list [dict get [aged_sense::vth::largest $rows nmos] device] [dict get [aged_sense::vth::largest [lreverse $rows] nmos] device] \
        [aged_sense::vth::largest [lrange $rows 0 1] pmos]
} -result {Xn1 Xn1 {}}

# A build folder holding the flow's model include, 10-year stress file and the fresh and aged
# netlists of some cells
proc sweep_build {name cells} {
    set folder [scratch $name]
    file copy build/models [file join $folder models]
    file mkdir [file join $folder stress]
    file copy build/stress/tt_bti_10y.tcl [file join $folder stress]
    foreach corner {tt tt_bti_10y} {
        file mkdir [file join $folder netlist $corner]
        foreach cell $cells {
            file copy build/netlist/$corner/$cell.spice [file join $folder netlist $corner]
        }
    }
    return $folder
}

test missing-netlist {a corner without netlists, or without its stress file, fails} -body {
    set ::aged_sense::build [sweep_build vth-missing {}]
    list [failure {aged_sense::vth::sweep tt_bti_10y $xnor [aged_sense::build_path runs vth]}] \
        [failure {aged_sense::vth::sweep tt_bti_none $xnor [aged_sense::build_path runs vth]}]
} -cleanup {
    set ::aged_sense::build build
} -match glob -result {{netlist not found: *tt/sky130_fd_sc_hd__xnor2_1.spice} {stress file of corner tt_bti_none not found: *none.tcl}}

test stress-other-corner {a stress file written for another corner is refused} -body {
    set ::aged_sense::build [sweep_build vth-other {}]
    file copy [aged_sense::build_path stress tt_bti_10y.tcl] [aged_sense::build_path stress tt_nbti_10y.tcl]
    failure {aged_sense::vth::sweep tt_nbti_10y $xnor [aged_sense::build_path runs vth]}
} -cleanup {
    set ::aged_sense::build build
} -match glob -result {stress file */tt_nbti_10y.tcl was not written for corner tt_nbti_10y}

# Finding 10 of the design review: the requested shift comes from the stress file, so an NMOS
# source edited in the aged netlist is caught
test hand-edited-source {an aged netlist whose NMOS gate source was edited by hand fails the sweep} -body {
    set ::aged_sense::build [sweep_build vth-edited [list $xnor]]
    set file [aged_sense::build_path netlist tt_bti_10y $xnor.spice]
    set text [read_text $file]
    regexp {(?n)^Vshift_xn_a xn_a_gate A DC (\S+)$} $text -> value
    write_text $file [string map [list "Vshift_xn_a xn_a_gate A DC $value" "Vshift_xn_a xn_a_gate A DC [format %.6e [expr {2.5 * $value}]]"] $text]
    set problems [aged_sense::vth::problems [aged_sense::vth::sweep tt_bti_10y $xnor [aged_sense::build_path runs vth]]]
    list [llength $problems] [string match "*Xn_a: NMOS threshold moved*" [lindex $problems 0]]
} -cleanup {
    set ::aged_sense::build build
} -result {1 1}

# Hand values: dVth = A_ref exp(-Ea/k (1/T - 1/T_ref)) SP^n t^n with T_ref 25 C, Ea 0.1 eV, n 0.2
# and t ten years; A_ref 0.00075 for SP 0.9 (Xp_a, P(A) = 0.1) and SP 0.05 (Xp_nand, P(A)P(B)),
# and A_ref 0.0003 for SP_n 0.1 (Xn_a, P(A)) and SP_n 0.95 (Xn_nand, 1 - P(A)P(B)); Xp_a moves
# about 98 mV at 125 C and 71 mV at 85 C, Xn_a about 25 mV and 18 mV
test hand-shifts {the measured shifts of both kinds equal hand-calculated ones at 125 C and 85 C with P(A) = 0.1} -body {
    set ::aged_sense::build [scratch vth-hand]
    define_cell $xnor -netlist cells/$xnor.spice -mirror
    set_stress $xnor -prefactor 0.00075 -pbti {0.0003 0.2 0.1} -probability {A 0.1 B 0.5} -temperature 125 -stamps {{hot 400}}
    set_stress $xnor -prefactor 0.00075 -pbti {0.0003 0.2 0.1} -probability {A 0.1 B 0.5} -temperature 85 -stamps {{warm 400}}
    set result {}
    foreach {label celsius} {hot 125 warm 85} {
        set rows [aged_sense::vth::sweep tt_bti_$label $xnor [aged_sense::build_path runs $label]]
        foreach {device prefactor sp} {Xp_a 0.00075 0.9 Xp_nand 0.00075 0.05 Xn_a 0.0003 0.1 Xn_nand 0.0003 0.95} {
            set hand [expr {$prefactor * exp(-0.1 / 8.617333262e-5 * (1.0 / ($celsius + 273.15) - 1.0 / 298.15)) \
                * pow($sp, 0.2) * pow(10 * 31557600.0, 0.2)}]
            set move [dict get [lsearch -inline -index 3 $rows $device] move]
            puts [format "%s at %s C: %.2f mV measured, %.2f mV by hand" $device $celsius [expr {$move * 1000}] [expr {$hand * 1000}]]
            lappend result [expr {abs($move - $hand) <= max(0.001, 0.02 * $hand)}]
        }
    }
    set result
} -cleanup {
    set ::aged_sense::build build
} -result {1 1 1 1 1 1 1 1}

# The second simulation: the fresh netlist with each PMOS's delvto lowered by its 10-year shift and
# each NMOS's raised by its own, on an arc whose output rises and one whose output falls
test alter-second-simulation {aged delays of both output edges agree within 2% with runs that shift delvto by alter} -body {
    set corner tt_bti_10y
    set arcRecord [aged_sense::arc_record $a21oi]
    set record [aged_sense::char::simulation_record $a21oi $arcRecord]
    set measured [aged_sense::read_dict build/meas/$corner/$a21oi.tcl meas]
    set stress [aged_sense::read_dict build/stress/tt_bti_10y.tcl stress]
    set models [dict create]
    foreach device [dict get $record devices] {
        dict set models [dict get $device name] [dict get $device model]
    }
    set alters {}
    dict for {device entry} [dict get $stress cells $a21oi] {
        set path "@m.xcell.[string tolower $device].m[dict get $models $device]\[delvto\]"
        set sign [expr {[dict get $entry kind] eq "nmos" ? "+" : "-"}]
        lappend alters "let shifted = $path $sign [dict get $entry shift]" "alter $path = \$&shifted"
    }
    set result [list [llength $alters]]
    foreach edge {rise fall} {
        set key [list A1 Y A2=1,B1=0 $edge combinational]
        set spec [lsearch -inline -index 1 [lmap s [aged_sense::char::table_specs [dict get $arcRecord arcs]] {list $s [dict get $s key]}] $key]
        lassign [aged_sense::char::table_axes $measured $key] slews loads
        set point [dict merge [lindex $spec 0] [dict create slew [lindex $slews 3] load [lindex $loads 3] bound ramp first 1]]
        set folder [scratch vth-alter-$edge]
        set run [aged_sense::char::arc_run $record tt build/netlist/tt/$a21oi.spice $folder alter [list $point]]
        set deck [read_text [file join $folder deck.sp]]
        write_text [file join $folder deck.sp] [string map [list "set num_threads=1\n" "set num_threads=1\n[join $alters \n]\n"] $deck]
        set outcome [dict get [aged_sense::deck::run_all [list alter [list apply {{run} {
            aged_sense::deck::submit [list [lindex $run 0]]
        }} $run]]] alter]
        if {[lindex $outcome 0] ne "ok"} {
            error [lindex $outcome 1]
        }
        set altered [dict get [lindex [aged_sense::char::read_arc_run $run $record] 0] delay]
        set table [lindex [dict get $measured tables $key delay] 3 3]
        puts [format "a21oi_1 A1 output %s: %.4f ns by alter, %.4f ns in the aged table" $edge $altered $table]
        lappend result [expr {abs($altered - $table) <= 0.02 * abs($table)}]
    }
    set result
} -result {12 1 1}

cleanupTests
