# The SG13G2 twins: the kit table, their netlists and mirror, and the twins that the build holds

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks onestage.tcl]
source [file join $root checks view.tcl]
source [file join $root checks ecsm_readback.tcl]
source [file join $root checks vth.tcl]
set corner sg13g2_typ
set ebufn sg13g2_ebufn_2

# The twins that the build characterised at sg13g2_typ: every twin after make signoff-all, CI's
# sample after make test
proc built_twins {} {
    global corner
    dict get [aged_sense::read_dict [aged_sense::build_path checks $corner flow.tcl] "flow record of $corner"] cells
}

# A twin netlist with one line changed, defined into a scratch build
proc define_changed {name cell from to} {
    global cases
    set text [read_text cells/$cell.spice]
    if {[string first $from $text] < 0} {
        error "$cell has no '$from' to change"
    }
    set file [write_text [file join [scratch $name] $cell.spice] [string map [list $from $to] $text]]
    set saved $aged_sense::build
    set aged_sense::build [scratch $name-build]
    set message [failure {define_cell $cell -netlist $file -mirror -kit ihp-sg13g2}]
    set aged_sense::build $saved
    aged_sense::kit::select sky130hd
    return $message
}

test twins-mirror {every twin netlist mirrors the kit's cell in W, L and fingers} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch twins-mirror]
    set found {}
    foreach cell $twins {
        if {[catch {define_cell $cell -netlist cells/$cell.spice -mirror -kit ihp-sg13g2} message]} {
            lappend found $message
        }
    }
    set aged_sense::build $saved
    aged_sense::kit::select sky130hd
    set found
} -result {}

test mirror-fingers {a twin with ng changed from 2 to 1 at the same total W fails the mirror} -body {
    define_changed twins-fingers $ebufn "Xp_te pull_up TE_B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2" \
        "Xp_te pull_up TE_B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1"
} -match glob -result "*Xp_te: pmos gated by TE_B at stack position 0 ng = 1, kit XP2 ng = 2 (50.00% off*"

test wrong-kind {a twin device of another kit's model is refused with the device and the kit named} -body {
    define_changed twins-kind sg13g2_inv_1 "Xn_a Y A VSS VSS sg13_lv_nmos" "Xn_a Y A VSS VSS sky130_fd_pr__nfet_01v8"
} -match glob -result "*line 3: device model sky130_fd_pr__nfet_01v8 is not one of kit ihp-sg13g2, whose devices are sg13_lv_nmos sg13_lv_pmos"

test nokit {a kit name outside the table is refused with its name, by the table and by define_cell} -body {
    list [failure {aged_sense::kit::select nokit}] \
        [failure {define_cell sg13g2_inv_1 -netlist cells/sg13g2_inv_1.spice -kit nokit}] [aged_sense::kit::name]
} -result {{no kit 'nokit' in the kit table, which holds sky130hd and ihp-sg13g2} {no kit 'nokit' in the kit table, which holds sky130hd and ihp-sg13g2} sky130hd}

test corner-kits {every corner maps to its kit, an aged one by its fresh corner, and another is refused} -body {
    list [lmap name {tt tt_bti_10y sg13g2_typ sg13g2_typ_bti_1y} {aged_sense::kit::of_corner $name}] \
        [failure {aged_sense::kit::of_corner sg13g2_slow}]
} -result {{sky130hd sky130hd ihp-sg13g2 ihp-sg13g2} {corner sg13g2_slow belongs to no kit of the table (fresh corners tt, sg13g2_typ and their aged corners)}}

# IHP indexes each edge of sg13g2_ebufn_2 by 1 fF plus that edge's capacitance (4.4993 fF rising,
# 7.40361 fF falling); joined first, the rising 5.4993 fF would lose the fall capacitance
test twin-union-after-subtraction {the ebufn_2 twin's external axis is each edge's points less that edge's capacitance, joined after} -body {
    aged_sense::kit::select ihp-sg13g2
    set edges [aged_sense::kit::edge_axes $ebufn]
    set rise [aged_sense::kit::pin_capacitance $ebufn Z rise]
    set fall [aged_sense::kit::pin_capacitance $ebufn Z fall]
    set loads [lindex [aged_sense::grid::kit_axes $ebufn [dict create three_state {Z TE_B}]] 1]
    set joined [lsort -real -unique [concat [lindex [dict get $edges rise] 1] [lindex [dict get $edges fall] 1]]]
    aged_sense::kit::select sky130hd
    list [format %.4f [expr {$rise * 1000}]] [format %.4f [expr {$fall * 1000}]] [llength $loads] [lindex $loads 0] [lindex $loads end] \
        [format %.4f [expr {([lindex $joined 0] - $fall) * 1000}]]
} -result {4.4993 7.4036 7 0.001 0.6 -1.9043}

test twin-thresholds {the twin library's thresholds, units and operating voltage are the kit header's, read from it} -body {
    aged_sense::kit::select ihp-sg13g2
    set kit [aged_sense::kit::liberty_header]
    set text [read_text [aged_sense::build_path lib $corner aged_sense_$corner.lib]]
    set found {}
    foreach name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall input_threshold_pct_rise nom_voltage time_unit leakage_power_unit} {
        regexp "\n\\s*$name : \"?(\[^;\"\]+)\"? ;" $text -> ours
        lappend found [expr {[string trim $ours] eq [aged_sense::kit::attribute $kit $name]}]
    }
    aged_sense::kit::select sky130hd
    lappend found [regexp {voltage_map \("VDD", 1.2\)} $text] [expr {[string first VPWR $text] < 0}]
} -result {1 1 1 1 1 1 1 1}

# Each signoff configuration reads only the libraries of its own kit
test configuration-globs {every library that a configuration's globs match is of that configuration's kit and corner} -body {
    set found {}
    set count 0
    foreach file [glob signoff/*.toml] {
        set text [read_text $file]
        foreach include [regexp -all -inline {include = "([^"]+)"} $text] {
            if {[string match *.toml $include] && [file exists $include]} {
                append text \n[read_text $include]
            }
        }
        if {![regexp {\nkit = "([^"]+)"} "\n$text" -> kit]} {
            lappend found "$file names no kit"
            continue
        }
        set stamp [expr {[regexp {\nstamp = "([^"]+)"} $text -> value] ? $value : ""}]
        foreach {whole glob} [regexp -all -inline {lib = \["([^"]+)"\]} $text] {
            set glob [string map [list {$stamp} $stamp] $glob]
            foreach library [glob -nocomplain $glob] {
                incr count
                regexp {library \("aged_sense_(?:view_)?([^"]+)"\)} [read_text $library] -> libraryCorner
                if {[aged_sense::kit::of_corner $libraryCorner] ne $kit} {
                    lappend found "$file matches $library of corner $libraryCorner, which is not of kit $kit"
                }
                if {[file tail [file dirname $library]] ne $libraryCorner} {
                    lappend found "$file matches $library, written for corner $libraryCorner"
                }
            }
        }
    }
    list [expr {$count >= 5}] $found
} -result {1 {}}

test flow-twins {the twins the build holds pass their one-stage cases within 10% and none is left out} -body {
    set report [aged_sense::read_dict build/checks/$corner/onestage.tcl "one-stage report of $corner"]
    set excluded [aged_sense::read_dict build/checks/$corner/excluded.tcl "exclusion list of $corner"]
    set found {}
    foreach cell [built_twins] {
        if {![dict exists $report $cell]} {
            lappend found "$cell: no case"
        } elseif {[dict get [aged_sense::onestage::verdict [dict get $report $cell]] miss]} {
            lappend found "$cell: misses 10%"
        }
        if {[dict exists $excluded $cell]} {
            lappend found "$cell: left out, [dict get $excluded $cell]"
        }
    }
    set found
} -result {}

test flow-twin-readback {the twin library's waveforms agree with the held-out runs of the twins} -body {
    aged_sense::kit::select ihp-sg13g2
    set problems [aged_sense::readback::problems $corner [aged_sense::build_path lib $corner aged_sense_$corner.lib] [built_twins]]
    aged_sense::kit::select sky130hd
    set problems
} -result {}

test flow-twin-kitdiff {no twin has an unequal function or lacks a kit arc} -body {
    set found {}
    foreach cell [built_twins] {
        set lines [split [string trim [read_text [aged_sense::build_path arcs $cell.kitdiff]]] \n]
        if {[llength [lsearch -all -regexp $lines {^function \S+ equal}]] == 0} {
            lappend found "$cell: no function compared"
        }
        lappend found {*}[lsearch -all -inline -regexp $lines {^(function \S+ unequal|three_state \S+ unequal|arc kit |kit:)}]
    }
    set found
} -result {}

# Own twins

test own-twins-mirror {each own twin mirrors the kit cell it comes from, by the rules of its kit table entry} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch twins-own]
    set found {}
    foreach cell {sg13g2_mux2i_1 sg13g2_o211ai_4} {
        if {[catch {define_cell $cell -netlist cells/$cell.spice -mirror -kit ihp-sg13g2} message]} {
            lappend found $message
        }
    }
    set aged_sense::build $saved
    aged_sense::kit::select sky130hd
    set found
} -result {}

# C1 at the A pair makes the twin 21% slower at 1 fF, and four-finger drains on the rail side slow
# B1 by 5%, while W, L and ng all agree
test own-twin-stack-order {an o211ai_4 twin with C1 next to the A pair fails the mirror} -body {
    set text [read_text cells/sg13g2_o211ai_4.spice]
    set changed [string map {"Xn_c1 Y C1 c1_stack VSS" "Xn_c1 c1_stack C1 or_node VSS" "Xn_b1 c1_stack B1 or_node VSS" "Xn_b1 Y B1 c1_stack VSS"} $text]
    set file [write_text [file join [scratch twins-order] sg13g2_o211ai_4.spice] $changed]
    set saved $aged_sense::build
    set aged_sense::build [scratch twins-order-build]
    set message [failure {define_cell sg13g2_o211ai_4 -netlist $file -mirror -kit ihp-sg13g2}]
    set aged_sense::build $saved
    aged_sense::kit::select sky130hd
    list [expr {$changed ne $text}] [string match "*Xn_c1: nmos gated by C1 at stack position 1 has no kit counterpart*" $message]
} -result {1 1}

test own-twin-drain-side {an o211ai_4 twin with its four-finger drains on the rail side fails the mirror} -body {
    define_changed twins-drains sg13g2_o211ai_4 "Xn_a1 or_node A1 VSS VSS" "Xn_a1 VSS A1 or_node VSS"
} -match glob -result "*Xn_a1: nmos gated by A1 at stack position 0 has its drain on the rail side, the kit's XN2 on the output side*"

test own-twin-functions {each own twin computes the function of the sky130 cell it twins over every input vector} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch twins-functions]
    set found {}
    foreach {cell twin} {sg13g2_mux2i_1 sky130_fd_sc_hd__mux2i_1 sg13g2_o211ai_4 sky130_fd_sc_hd__o211ai_4} {
        define_cell $cell -netlist cells/$cell.spice -kit ihp-sg13g2
        set result [aged_sense::switch::analyse [aged_sense::cell_record $cell]]
        aged_sense::kit::select sky130hd
        set body [aged_sense::kit::liberty_cell $twin]
        set function [aged_sense::kit::attribute [dict get [lindex [lmap pin [aged_sense::kit::groups $body pin] {
            expr {[aged_sense::kit::attribute [dict get $pin body] direction] eq "output" ? $pin : [continue]}
        }] 0] body] function]
        set index 0
        set vectors 0
        foreach vector [aged_sense::switch::vectors [dict get $result inputs]] {
            set expected [aged_sense::switch::evaluate_function $function $vector]
            if {[lindex [dict get $result truth Y] $index] != $expected} {
                lappend found "$cell at [aged_sense::switch::vector_text $vector]"
            }
            incr index
            incr vectors
        }
        lappend found "$cell $vectors"
    }
    set aged_sense::build $saved
    aged_sense::kit::select sky130hd
    set found
} -result {{sg13g2_mux2i_1 8} {sg13g2_o211ai_4 16}}

test own-twin-axes {the o211ai_4 twin starts from o21ai_1's slews and the loads of the kit's four-finger inverter, to 1.2 pF} -body {
    aged_sense::kit::select ihp-sg13g2
    lassign [aged_sense::kit::cell_axes sg13g2_o211ai_4] slews loads
    set expected [list [lindex [aged_sense::kit::cell_axes sg13g2_o21ai_1] 0] [lindex [aged_sense::kit::cell_axes sg13g2_inv_4] 1]]
    set area [aged_sense::kit::cell_area sg13g2_o211ai_4]
    set source [aged_sense::kit::cell_area sg13g2_o21ai_1]
    aged_sense::kit::select sky130hd
    list [expr {[list $slews $loads] eq $expected}] [lindex $loads end] [expr {abs($area - 4 * $source) < 1e-9}]
} -result {1 1.2 1}

# Stress on the twins

# A_n(125 C) = A_n,ref exp(-Ea_n/k (1/398.15 - 1/298.15)), SP_n 0.1 for the NMOS gated by A
test twin-pbti-hand {an SG13G2 NMOS at input probability 0.1 gets the hand-calculated PBTI shift} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch twins-pbti]
    define_cell sg13g2_xnor2_1 -netlist cells/sg13g2_xnor2_1.spice -kit ihp-sg13g2
    set corners [set_stress sg13g2_xnor2_1 -prefactor 0.004 -pbti {0.0003 0.2 0.1} -probability {A 0.1 B 0.5} -stamps {{hand 400}}]
    set report [aged_sense::stress::read_file [lindex $corners 0]]
    set netlist [read_text [aged_sense::build_path netlist [lindex $corners 0] sg13g2_xnor2_1.spice]]
    set aged_sense::build $saved
    aged_sense::kit::select sky130hd
    set tenYears [expr {10 * 31557600.0}]
    set hand [expr {0.0003 * exp(-0.1 / 8.617333262e-5 * (1.0 / 398.15 - 1.0 / 298.15)) * pow(0.1, 0.2) * pow($tenYears, 0.2)}]
    regexp {(?n)^Vshift_xn_a xn_a_gate A DC (\S+)$} $netlist -> source
    list $corners [dict get $report cells sg13g2_xnor2_1 Xn_a kind] [format %.3f [expr {$hand * 1000}]] \
        [expr {abs([dict get $report cells sg13g2_xnor2_1 Xn_a shift] - $hand) <= 1e-9 * $hand}] [expr {abs($source + $hand) <= 1e-6 * $hand}]
} -result {sg13g2_typ_bti_hand nmos 25.205 1 1}

# The twin inv_1 with its PMOS behind a gate source of 50 mV and, in a copy, of 53 mV, against a
# stress file that asks for 50 mV; 2% of 50 mV is 1 mV
test twin-sweep-bound {the sweep finds a twin PMOS shifted by 50 mV within its bound and a copy shifted by 53 mV outside it} -body {
    set saved $aged_sense::build
    set result {}
    foreach {name source} {twins-sweep-50 0.050 twins-sweep-53 0.053} {
        set aged_sense::build [scratch $name]
        define_cell sg13g2_inv_1 -netlist cells/sg13g2_inv_1.spice -kit ihp-sg13g2
        set sweepCorner sg13g2_typ_bti_sweep
        aged_sense::write_dict [aged_sense::build_path stress $sweepCorner.tcl] "a stress file written by hand" \
            [dict create corner $sweepCorner cells [dict create sg13g2_inv_1 [dict create Xp_a [dict create kind pmos sp 0.5 shift 0.050]]]]
        aged_sense::write_file [aged_sense::build_path netlist $sweepCorner sg13g2_inv_1.spice] \
            [aged_sense::netlist::corner_netlist [aged_sense::cell_record sg13g2_inv_1] "aged by hand" [dict create Xp_a $source]]
        set rows [aged_sense::vth::sweep $sweepCorner sg13g2_inv_1 [aged_sense::build_path runs vth]]
        set row [lsearch -inline -index 3 [lmap row $rows {list [dict get $row device] [dict get $row expected] [dict get $row move] [dict get $row kind]}] pmos]
        lappend result [format %.1f [expr {[lindex $row 2] * 1000}]] [llength [aged_sense::vth::problems $rows]]
    }
    set aged_sense::build $saved
    aged_sense::kit::select sky130hd
    set result
} -result {50.0 0 53.0 1}

test twin-runaway {a die of twins whose loop runs away ends with the runaway error, naming the interval} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch twins-runaway]
    file mkdir [aged_sense::build_path arcs] [aged_sense::build_path meas $corner]
    define_cell sg13g2_inv_1 -netlist cells/sg13g2_inv_1.spice -kit ihp-sg13g2
    file copy -force [file join $saved arcs sg13g2_inv_1.tcl] [aged_sense::build_path arcs sg13g2_inv_1.tcl]
    file copy -force [file join $saved meas $corner sg13g2_inv_1.tcl] [aged_sense::build_path meas $corner sg13g2_inv_1.tcl]
    set message [failure {set_stress sg13g2_inv_1 -prefactor 0.004 -pbti {0.0003 0.2 0.1} -intervals 4 -stamps {{runaway 4}} \
        -ambient 45 -rthermal 1e9 -population {sg13g2_inv_1 1000} -toggles {* 5e7}}]
    set aged_sense::build $saved
    aged_sense::kit::select sky130hd
    set message
} -match glob -result {*interval 1: no die temperature between Ta 45.00 C and 150.00 C, where Ta + P Rthermal is * C: thermal runaway or a die beyond the models' range*}

# Ageing comparison at one point, on two measurement files written into a scratch build
source [file join $root flows twin_ageing.tcl]

proc ageing_measurements {name} {
    set key {A Y {} rise combinational}
    set saved $aged_sense::build
    set aged_sense::build [scratch $name]
    write_text [aged_sense::build_path meas fresh cell.tcl] [join [list \
        "cell cell" \
        [list axes [dict create A-Y-combinational {slews {0.02 0.1 0.4} loads {0.002 0.01 0.04}}]] \
        [list tables [dict create $key {delay {{0.030 0.040 0.090} {0.045 0.060 0.110} {0.075 0.095 0.150}}}]]] \n]\n
    write_text [aged_sense::build_path meas aged cell.tcl] [join [list \
        "cell cell" \
        [list axes [dict create A-Y-combinational {slews {0.02 0.05 0.2 0.4} loads {0.002 0.006 0.02 0.04}}]] \
        [list tables [dict create $key {delay {{0.031 0.035 0.052 0.093} {0.040 0.050 0.080 0.105} {0.062 0.070 0.100 0.130} {0.080 0.090 0.120 0.160}}}]]] \n]\n
    return [list $saved $key]
}

test twin-ageing-hand {the delay change at the fresh middle point matches a hand interpolation of the refined aged table} -body {
    lassign [ageing_measurements twin-ageing-hand] saved key
    set change [delay_change cell fresh aged $key]
    set aged_sense::build $saved

    # 0.1 ns and 10 fF lie a third and two sevenths into the aged intervals: 1.37/21 ns against 0.060 ns
    set hand [expr {100.0 * (1.37 / 21 - 0.060) / 0.060}]
    list [format %.4f [lindex $change 0]] [format %.4f $hand] [lrange $change 1 2]
} -result {8.7302 8.7302 {0.1 0.01}}

test twin-ageing-missing {an aged corner without measurements, or without the table's arc, fails} -body {
    lassign [ageing_measurements twin-ageing-missing] saved key
    set messages [list [string match {*measurements of cell at nocorner*} [failure {delay_change cell fresh nocorner $key}]] \
        [failure {delay_change cell fresh aged {B Y {} rise combinational}}]]
    set aged_sense::build $saved
    set messages
} -result {1 {measurements of cell hold no axes for arc B-Y-combinational}}

cleanupTests
