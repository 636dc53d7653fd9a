# Power: leakage per state and internal energy, against an independent deck and a hand calculation

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks vth.tcl]
source [file join $root checks power_kit.tcl]
set inv8 sky130_fd_sc_hd__inv_8
set ebufn sky130_fd_sc_hd__ebufn_2
# The library of the measured cells, whose tables the final write releases; it still holds
# ebufn_2, which the nets of the path bench leave out of the release
set library build/checks/tt/onestage/measured.lib
set vdd [dict get [aged_sense::kit::header_facts] vdd]

# The parsed body of one cell of the written library
proc written_cell {cell} {
    global library
    aged_sense::kit::cell_group [read_text $library] $cell $library
}

# The values of a power table, rows of numbers
proc table_values {group} {
    lmap row [lindex [aged_sense::kit::complex [dict get $group body] values] 0] {aged_sense::kit::split_numbers $row}
}

test summary-both-orders {the least and greatest of unequal state leakages are reported with their vectors, in both orders} -body {
    set forward [dict create A=0,B=0 3e-12 A=0,B=1 9e-12 A=1,B=0 1e-12 A=1,B=1 5e-12]
    set backward [dict create A=1,B=1 5e-12 A=1,B=0 1e-12 A=0,B=1 9e-12 A=0,B=0 3e-12]
    lmap leakage [list $forward $backward] {
        set summary [aged_sense::power::summary $leakage]
        list [dict get $summary greatest] [dict get $summary least] [format %.1e [dict get $summary mean]]
    }
} -result {{{A=0,B=1 9e-12} {A=1,B=0 1e-12} 4.5e-12} {{A=0,B=1 9e-12} {A=1,B=0 1e-12} 4.5e-12}}

# 50 fC drawn from VPWR over 1 ns with 1 nW of leakage, into 20 fF: 90 fJ less 0.001 fJ, and less
# C VDD dV = 64.8 fJ where the output rose by 1.8 V
test internal-energy-hand {the internal energy of a rising and a falling output against a hand calculation} -body {
    list [format %.6f [aged_sense::power::internal_energy -50e-15 1e-9 1e-9 0.02 1.8 1]] \
        [format %.6f [aged_sense::power::internal_energy -50e-15 1e-9 1e-9 0.02 -1.8 0]]
} -result {0.025199 0.089999}

test summary-empty {a cell without leakage has no summary} -body {
    failure {aged_sense::power::summary {}}
} -result {no leakage to sum up}

test leakage-vectors {a vector that leaves Z floating is measured at both rails} -body {
    lmap entry [aged_sense::power::leakage_vectors [aged_sense::arc_record $ebufn]] {
        list [aged_sense::switch::vector_text [lindex $entry 0]] [lindex $entry 1] [lindex $entry 2]
    }
} -result {{A=0,TE_B=0 {} 0} {A=0,TE_B=1 0 {}} {A=0,TE_B=1 1.8 {}} {A=1,TE_B=0 {} 1.8} {A=1,TE_B=1 0 {}} {A=1,TE_B=1 1.8 {}}}

test leakage-three-state-level {a driven three-state output has the open pull and holding source at its own level, a floating one at the rail that holds it} -body {
    set record [aged_sense::char::simulation_record $ebufn [aged_sense::arc_record $ebufn]]
    lmap entry [aged_sense::power::leakage_vectors [aged_sense::arc_record $ebufn]] {
        lassign $entry vector rail level
        lsearch -all -inline -regexp [aged_sense::power::leakage_point $record p1 $vector $rail $level] {vhold|pullrail|pullcontrol}
    }
} -result {{{alter @vpullrail[pulse] = [ 0 0 0 1p 1p 1 2 ]} {alter @vpullcontrol[pulse] = [ 0 0 0 1p 1p 1 2 ]} {alter @vholdcontrol[pulse] = [ 0 0 0 1p 1p 1 2 ]} {alter vhold = 0}} {{alter @vpullrail[pulse] = [ 0 0 0 1p 1p 1 2 ]} {alter @vpullcontrol[pulse] = [ 1 1 0 1p 1p 1 2 ]} {alter @vholdcontrol[pulse] = [ 0 0 0 1p 1p 1 2 ]} {alter vhold = 0}} {{alter @vpullrail[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]} {alter @vpullcontrol[pulse] = [ 1 1 0 1p 1p 1 2 ]} {alter @vholdcontrol[pulse] = [ 0 0 0 1p 1p 1 2 ]} {alter vhold = 1.8}} {{alter @vpullrail[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]} {alter @vpullcontrol[pulse] = [ 0 0 0 1p 1p 1 2 ]} {alter @vholdcontrol[pulse] = [ 0 0 0 1p 1p 1 2 ]} {alter vhold = 1.8}} {{alter @vpullrail[pulse] = [ 0 0 0 1p 1p 1 2 ]} {alter @vpullcontrol[pulse] = [ 1 1 0 1p 1p 1 2 ]} {alter @vholdcontrol[pulse] = [ 0 0 0 1p 1p 1 2 ]} {alter vhold = 0}} {{alter @vpullrail[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]} {alter @vpullcontrol[pulse] = [ 1 1 0 1p 1p 1 2 ]} {alter @vholdcontrol[pulse] = [ 0 0 0 1p 1p 1 2 ]} {alter vhold = 1.8}}}

test holding-states {inv_8 A, xnor2_1 A and B, buf_2 A and ebufn_2 TE_B have no holding state, nand2_1 A holds with B low} -body {
    lmap {cell pin} [list $inv8 A sky130_fd_sc_hd__xnor2_1 A sky130_fd_sc_hd__xnor2_1 B sky130_fd_sc_hd__buf_2 A $ebufn TE_B \
            sky130_fd_sc_hd__nand2_1 A $ebufn A] {
        lmap side [aged_sense::power::holding_states [aged_sense::arc_record $cell] $pin] {aged_sense::switch::vector_text $side}
    }
} -result {{} {} {} {} {} B=0 TE_B=1}

test inv8-no-input-group {the written inv_8 A pin has no internal_power group, nand2_1 A has one} -body {
    lmap cell [list $inv8 sky130_fd_sc_hd__nand2_1] {
        set pin [lindex [aged_sense::kit::groups [written_cell $cell] pin] 0]
        llength [aged_sense::kit::groups [dict get $pin body] internal_power]
    }
} -result {0 1}

# The eight PMOS fingers of inv_8 from the cell netlist, off with their gates at the supply and
# their drains at 0 V, as inv_8 holds them with A high, in the threshold sweep's deck
test leakage-readback {the written inv_8 leakage with A high agrees with eight single-PMOS off-currents within 5%, and the A low value does not} -body {
    set folder [scratch power-leakage]
    set lines {}
    set models {}
    dict for {name device} [aged_sense::vth::devices cells/$inv8.spice $inv8] {
        if {[dict get $device kind] ne "pmos"} continue
        lappend lines "Vdrain_$name d_$name 0 DC 0" "X$name d_$name gate vpower vpower [dict get $device model] w=[dict get $device w] l=[dict get $device l]"
        lappend models [dict get $device model]
    }
    set text [aged_sense::deck::fill vth.sp [list @RUN@ leakage @CORNER@ tt @MODELS@ [aged_sense::deck::model_line $models] \
        @TEMP@ 25 @RELTOL@ 1e-3 @VDD@ $vdd @STEP@ 0.1 @DEVICES@ [join [concat [list ".options gmin=$aged_sense::power::leakage_gmin"] $lines] \n] \
        @MEASURES@ "meas dc i_p1 find i(vpower) at=$vdd"]]
    aged_sense::deck::prepare $folder $text
    exec ngspice -b [file join $folder deck.sp] > [file join $folder run.log] 2>@1
    set independent [expr {-[dict get [aged_sense::measure::read_log [file join $folder run.log]] i_p1] * $vdd}]
    set written [dict create]
    foreach group [aged_sense::kit::groups [written_cell $inv8] leakage_power] {
        dict set written [aged_sense::kit::attribute [dict get $group body] when] \
            [expr {[aged_sense::kit::attribute [dict get $group body] value] * 1e-9}]
    }
    puts [format "inv_8 leakage with A high: %.2f pW written, %.2f pW from %d PMOS off-currents; with A low %.2f pW" \
        [expr {[dict get $written A] * 1e12}] [expr {$independent * 1e12}] [expr {[llength $lines] / 2}] [expr {[dict get $written !A] * 1e12}]]
    list [expr {[llength $lines] / 2}] [expr {abs([dict get $written A] - $independent) <= 0.05 * $independent}] \
        [expr {abs([dict get $written !A] - $independent) <= 0.05 * $independent}]
} -result {8 1 0}

# At the fastest slew and the heaviest load the load term C VDD^2 is nearly all of the energy of a
# rising output, and none of a falling one, so the written internal energies must be small beside it
test energy-hand {inv_8 A at the fastest slew and heaviest load: the rising output's energy with C VDD^2 added is C VDD^2 within 5%, and the falling one's is within 5% of none} -body {
    set pin [lsearch -inline -index 1 [lmap pin [aged_sense::kit::groups [written_cell $inv8] pin] {list [dict get $pin body] [lindex [dict get $pin args] 0]}] Y]
    set group [lindex [aged_sense::kit::groups [lindex $pin 0] internal_power] 0]
    set found {}
    foreach edge {rise fall} {
        set table [lindex [aged_sense::kit::groups [dict get $group body] ${edge}_power] 0]
        set loads [aged_sense::kit::split_numbers [lindex [aged_sense::kit::complex [dict get $table body] index_2] 0 0]]
        lappend found [lindex [table_values $table] 0 end]
    }
    lassign $found rise fall
    set term [expr {[lindex $loads end] * $vdd * $vdd}]
    puts [format "inv_8 at %.4f pF: C VDD^2 %.4f pJ, rising output %.4f pJ with it, falling output %.4f pJ" [lindex $loads end] $term [expr {$rise + $term}] $fall]
    list [expr {abs($rise + $term - $term) <= 0.05 * $term}] [expr {abs($fall) <= 0.05 * $term}]
} -result {1 1}

test missing-vpwr-current {a run log without the charge drawn from VPWR voids the arc} -body {
    set folder [scratch power-nocharge]
    write_text [file join $folder run.log] "d_p1 = 1.5e-11\nt_p1 = 2e-11\ns_p1 = 1e-09\n[join [lmap level {1 2 3 4 5 6 7 8 9} {format "e%d_p1 = %g" $level [expr {$level * 1e-12}]}] \n]\nw_p1 = 1.8\n"
    set point [dict create key k pin A type combinational side {B 0} input_edge rise output_edge fall slew 0.1 load 0.001]
    failure {aged_sense::char::read_arc_run [list $folder [list p1 $point]] {name hand inputs {A B} outputs Y}}
} -match glob -result {arc hand A B=0 fall is void: measure q_p1 (charge drawn from VPWR by hand A B=0 fall) failed in */power-nocharge/deck.sp}

# The ebufn_2 A to Z point of a rising output at the fastest slew and lightest load, run again as
# the table ran it: the energy from VPWR less leakage and less the hand load term, the external and
# the written own capacitance times VDD and the output's rise, is the written rise_power there. The
# own term is about 10 fJ there, so a term counted twice or not at all misses by far more than 1 fJ.
test ebufn-energy-hand {one ebufn_2 energy of a rising output against a hand calculation of its load term with the pin's own capacitance} -body {
    set arcRecord [aged_sense::arc_record $ebufn]
    set record [aged_sense::char::simulation_record $ebufn $arcRecord]
    set measured [aged_sense::read_dict build/meas/tt/$ebufn.tcl measured]
    set key {A Z TE_B=0 rise combinational}
    lassign [aged_sense::char::table_axes $measured $key] slews loads
    set spec [lindex [lsearch -inline -index 1 [lmap spec [aged_sense::char::table_specs [dict get $arcRecord arcs]] {list $spec [dict get $spec key]}] $key] 0]
    set point [dict merge $spec [dict create slew [lindex $slews 0] load [lindex $loads 0] bound ramp first 1]]
    set run [aged_sense::char::arc_run $record tt [aged_sense::build_path netlist tt $ebufn.spice] \
        [aged_sense::build_path runs tt $ebufn energy_hand] energy_hand [list $point]]
    aged_sense::deck::configure 1
    set outcome [dict get [aged_sense::deck::run_all [list hand [list apply {{run record} {
        aged_sense::char::simulate [list $run] $record
    }} $run $record]]] hand]
    if {[lindex $outcome 0] ne "ok"} {
        error [lindex $outcome 1]
    }
    set ran [lindex $outcome 1 0]

    set pin [lsearch -inline -index 1 [lmap pin [aged_sense::kit::groups [written_cell $ebufn] pin] {list [dict get $pin body] [lindex [dict get $pin args] 0]}] Z]
    set own [aged_sense::kit::attribute [lindex $pin 0] rise_capacitance]
    set group [lindex [lmap entry [aged_sense::kit::groups [lindex $pin 0] internal_power] {
        expr {[aged_sense::kit::attribute [dict get $entry body] related_pin] eq "A" ? $entry : [continue]}
    }] 0]
    set written [lindex [table_values [lindex [aged_sense::kit::groups [dict get $group body] rise_power] 0]] 0 0]
    set leak [aged_sense::power::edge_leakage [dict get $measured power leakage] [dict get $arcRecord inputs] {TE_B 0} A rise]
    set drawn [expr {-[dict get $ran charge] * $vdd - $leak * [dict get $ran window]}]
    set term [expr {([lindex $loads 0] + $own) * 1e-12 * $vdd * [dict get $ran swing]}]
    set hand [expr {($drawn - $term) * 1e12}]
    puts [format "ebufn_2 A to Z rising at %s ns, %s pF outside: %.2f fJ drawn, load term %.2f fJ of which %.2f fJ own, %.2f fJ by hand, %.2f fJ written" \
        [lindex $slews 0] [lindex $loads 0] [expr {$drawn * 1e15}] [expr {$term * 1e15}] [expr {$own * $vdd * [dict get $ran swing] * 1000}] \
        [expr {$hand * 1000}] [expr {$written * 1000}]]
    list [expr {abs($written - $hand) <= 0.001}] [expr {$own * $vdd * $vdd > 0.008}]
} -result {1 1}

# The ebufn_2 1 to Z point at the middle index slew and lightest load, once as the design runs it,
# with only the load on Z, and once in the table deck, whose holding source the driver feeds
test disable-energy-held {the disable energy with only the load is the written one, and the held deck's differs by more than 10 fJ and twice the energy, so the design does not take it} -body {
    set arcRecord [aged_sense::arc_record $ebufn]
    set record [aged_sense::char::simulation_record $ebufn $arcRecord]
    set measured [aged_sense::read_dict build/meas/tt/$ebufn.tcl measured]
    set key {TE_B Z A=1 fall three_state_disable}
    lassign [aged_sense::char::table_axes $measured $key] slews loads
    set spec [lsearch -inline -index 1 [lmap spec [aged_sense::char::table_specs [dict get $arcRecord arcs]] {list $spec [dict get $spec key]}] $key]
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set point [dict merge [lindex $spec 0] [dict create id p1 slew $slew load [lindex $loads 0] first 1 \
        bound [lindex [dict get $measured tables $key transition] [expr {[llength $slews] / 2}] 0]]]
    set netlist [aged_sense::build_path netlist tt $ebufn.spice]
    set folder [scratch power-disable]
    set lines [aged_sense::power::three_state_point $record $point]
    set held [aged_sense::measure::arc_point $record $point]
    set at [lsearch -glob $held "meas tran t_p1 *"]
    set held [linsert [lreplace $held [lsearch $held "save v(te_b) vhold#branch"] [lsearch $held "save v(te_b) vhold#branch"] \
        "save v(te_b) v(z) vhold#branch vpower#branch"] [expr {$at + 1}] "let s_p1 = vecmax(time)" "print s_p1" {*}[aged_sense::power::energy_measures p1 z]]
    set energies {}
    foreach {name deckLines} [list free $lines held $held] {
        set run [aged_sense::deck::prepare [file join $folder $name] [aged_sense::deck::fill arc.sp [aged_sense::deck::cell_mapping $record tt \
            $netlist $name three_state [list @POINTS@ [join $deckLines \n]]]]]
        exec ngspice -b [file join $run deck.sp] > [file join $run run.log] 2>@1
        set values [aged_sense::measure::read_log [file join $run run.log]]
        lappend energies [aged_sense::power::internal_energy [dict get $values q_p1] [dict get $values s_p1] \
            [aged_sense::power::edge_leakage [dict get $measured power leakage] [dict get $arcRecord inputs] [dict get $point side] TE_B rise] \
            [lindex $loads 0] [dict get $values w_p1] 0]
    }
    lassign $energies free held
    set written [lindex [dict get $measured tables $key energy] [expr {[llength $slews] / 2}] 0]
    puts [format "ebufn_2 1 to Z at %s ns: %.2f fJ with only the load, %.2f fJ written, %.2f fJ in the held deck" $slew \
        [expr {$free * 1000}] [expr {$written * 1000}] [expr {$held * 1000}]]
    list [aged_sense::char::converged [expr {$written - $free}] $free energy] [expr {abs($held - $free) > max(0.01, 2.0 * abs($free))}]
} -result {1 1}

# signoff solves its sampled leakage states of a cell in one operating point. With mux2i_1 after 10
# years at a fixed 125 C, whose pull_down_a1 floats between two off NMOS when S and A1 are low, one
# state's figure then depended on the states beside it, and three items missed. Each of the states
# it sampled runs alone here, in ngspice's HSPICE compatibility mode as signoff runs it.
test mux2i-leakage-alone {the written mux2i_1 leakage after 10 years agrees within 1.35 with each sampled state run alone} -body {
    set cell sky130_fd_sc_hd__mux2i_1
    set corner tt_bti_10y
    set record [aged_sense::char::simulation_record $cell [aged_sense::arc_record $cell]]
    set written [dict get [aged_sense::read_dict build/meas/$corner/$cell.tcl measured] power leakage]
    set result {}
    foreach vector {{A0 0 A1 0 S 0} {A0 1 A1 1 S 1} {A0 1 A1 0 S 1}} {
        set folder [scratch power-alone-[join [dict values $vector] ""]]
        write_text [file join $folder .spiceinit] "set ngbehavior=hsa\n"
        set lines [list [aged_sense::power::leakage_option] {*}[aged_sense::power::leakage_point $record p1 $vector ""]]
        aged_sense::deck::prepare $folder [aged_sense::deck::fill arc.sp [aged_sense::deck::cell_mapping $record $corner \
            [aged_sense::build_path netlist $corner $cell.spice] alone "" [list @POINTS@ [join $lines \n]]]]
        write_text [file join $folder .spiceinit] "set ngbehavior=hsa\n"
        set here [pwd]
        cd $folder
        exec ngspice -b deck.sp > run.log 2>@1
        cd $here
        set alone [expr {-[dict get [aged_sense::measure::read_log [file join $folder run.log]] l_p1] * $vdd}]
        set ours [dict get $written [aged_sense::switch::vector_text $vector]]
        puts [format "mux2i_1 at %s, %s: %.3f pW written, %.3f pW alone" $corner [aged_sense::switch::vector_text $vector] [expr {$ours * 1e12}] [expr {$alone * 1e12}]]
        lappend result [expr {max($ours, $alone) <= 1.35 * min($ours, $alone)}]
    }
    set result
} -result {1 1 1}

test median-both-orders {the median of an odd and an even count, from values in both orders} -body {
    list [aged_sense::powerkit::median {3 1 2}] [aged_sense::powerkit::median {2 1 3}] \
        [aged_sense::powerkit::median {4 1 3 2}] [aged_sense::powerkit::median {2 3 1 4}] [aged_sense::powerkit::median {}]
} -result {2 2 2.5 2.5 none}

# The kit's inv_8 leakage with A high, read here from the kit's text
test kit-leakage-row {the kit comparison pairs the kit's inv_8 leakage with A high with ours} -body {
    set text [read_text [aged_sense::kit::path liberty]]
    set cell [string range $text [string first "cell (\"$inv8\")" $text] end]
    set at [string first {when : "A";} $cell]
    regexp {value : ([0-9.eE+-]+);} [string range $cell [string last "leakage_power ()" $cell $at] $at] -> kit
    set measured [aged_sense::read_dict build/meas/tt/$inv8.tcl measured]
    set row [lsearch -inline -index 1 [aged_sense::powerkit::leakage_rows $inv8 $measured] A]
    list [expr {abs([lindex $row 3] - $kit * 1e-9) < 1e-15}] [expr {[lindex $row 2] == [dict get $measured power leakage A=1]}]
} -result {1 1}

test kit-energy-outside {a kit point outside our axes is not compared, and the ends of an axis are inside it} -body {
    list [aged_sense::powerkit::within {0.0032 0.128} 0.0005] [aged_sense::powerkit::within {0.0032 0.128} 0.0032] \
        [aged_sense::powerkit::within {0.0032 0.128} 0.128] [aged_sense::powerkit::within {0.0032 0.128} 0.13]
} -result {0 1 1 0}

cleanupTests
