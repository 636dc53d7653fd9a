# Threshold sweep of the aged netlists, against the requested shifts and against hand values

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks vth.tcl]
set xnor sky130_fd_sc_hd__xnor2_1
set a21oi sky130_fd_sc_hd__a21oi_1

proc row {kind expected move} {
    return [dict create cell hand device X kind $kind expected $expected move $move]
}

# The nine cells' 100 fingers are 60 devices once merged
test flow-10y {every device of the 10-year netlists moves as requested, every NMOS by less than 1 mV} -body {
    set rows [aged_sense::vth::sweep tt_nbti_10y $flowCells [scratch vth-flow]]
    list [llength $rows] [aged_sense::vth::problems $rows]
} -result {60 {}}

test bounds-just-past {1.1 mV or 2.1% off fails, 0.9 mV or 1.9% passes; an NMOS 1 mV off fails} -body {
    set rows [list [row pmos 0.010 0.0111] [row pmos 0.010 0.0109] [row pmos 0.100 0.0979] [row pmos 0.100 0.0981] \
        [row nmos 0.0 0.001] [row nmos 0.0 -0.0009]]
    llength [aged_sense::vth::problems $rows]
} -result 3

test missing-netlist {a corner without netlists fails} -body {
    failure {aged_sense::vth::sweep tt_nbti_none $flowCells [scratch vth-missing]}
} -match glob -result {netlist not found: *tt_nbti_none*}

# Hand values: dVth = A_ref exp(-Ea/k (1/T - 1/T_ref)) SP^n t^n with A_ref 0.00075, T_ref 25 C,
# Ea 0.1 eV, n 0.2 and t ten years, for SP 0.9 (Xp_a, P(A) = 0.1) and SP 0.05 (Xp_nand, P(A)P(B));
# Xp_a moves about 98 mV at 125 C and 71 mV at 85 C
test hand-shifts {the measured shifts equal hand-calculated ones at 125 C and 85 C with P(A) = 0.1} -body {
    set ::aged_sense::build [scratch vth-hand]
    define_cell $xnor -netlist cells/$xnor.spice -mirror
    set_stress $xnor -prefactor 0.00075 -probability {A 0.1 B 0.5} -temperature 125 -stamps {{hot 400}}
    set_stress $xnor -prefactor 0.00075 -probability {A 0.1 B 0.5} -temperature 85 -stamps {{warm 400}}
    set result {}
    foreach {label celsius} {hot 125 warm 85} {
        set rows [aged_sense::vth::sweep tt_nbti_$label $xnor [aged_sense::build_path runs $label]]
        foreach {device sp} {Xp_a 0.9 Xp_nand 0.05} {
            set hand [expr {0.00075 * exp(-0.1 / 8.617333262e-5 * (1.0 / ($celsius + 273.15) - 1.0 / 298.15)) \
                * pow($sp, 0.2) * pow(10 * 31557600.0, 0.2)}]
            set move [dict get [lsearch -inline -index 3 $rows $device] move]
            lappend result [expr {abs($move - $hand) <= max(0.001, 0.02 * $hand)}]
        }
    }
    set result
} -cleanup {
    set ::aged_sense::build build
} -result {1 1 1 1}

# The second simulation: the fresh netlist with each PMOS's delvto lowered by its 10-year shift
test alter-second-simulation {an aged delay agrees within 2% with a run that shifts delvto by alter} -body {
    set corner tt_nbti_10y
    set arcRecord [aged_sense::arc_record $a21oi]
    set record [aged_sense::char::simulation_record $a21oi $arcRecord]
    set measured [aged_sense::read_dict build/meas/$corner/$a21oi.tcl meas]
    set stress [aged_sense::read_dict build/stress/10y.tcl stress]
    set key {A1 Y A2=1,B1=0 rise combinational}
    set spec [lsearch -inline -index 1 [lmap s [aged_sense::char::table_specs [dict get $arcRecord arcs]] {list $s [dict get $s key]}] $key]
    lassign [aged_sense::char::table_axes $measured $key] slews loads
    set slew [lindex $slews 3]
    set load [lindex $loads 3]
    set point [dict merge [lindex $spec 0] [dict create slew $slew load $load bound ramp first 1]]
    set folder [scratch vth-alter]
    set run [aged_sense::char::arc_run $record tt build/netlist/tt/$a21oi.spice $folder alter [list $point]]
    set models [dict create]
    foreach device [dict get $record devices] {
        dict set models [dict get $device name] [dict get $device model]
    }
    set alters {}
    dict for {device entry} [dict get $stress cells $a21oi] {
        set path "@m.xcell.[string tolower $device].m[dict get $models $device]\[delvto\]"
        lappend alters "let shifted = $path - [dict get $entry shift]" "alter $path = \$&shifted"
    }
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
    list [llength $alters] [expr {abs($altered - $table) <= 0.02 * abs($table)}]
} -result {6 1}

cleanupTests
