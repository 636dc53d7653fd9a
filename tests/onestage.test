# One-stage cases of the path bench: the verdict, the exclusions, the flow's cases and OpenSTA's count

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks onestage.tcl]
set corners {tt tt_bti_10y}
set ebufn sky130_fd_sc_hd__ebufn_2

# A case whose rising and falling edges are off by the given shares
proc case_of {rise fall} {
    dict create load 0.0017 edges [dict create \
        rise [aged_sense::paths::judge [expr {1.0 + $rise}] 1.0] fall [aged_sense::paths::judge [expr {1.0 + $fall}] 1.0]]
}

test bound-just-past {a one-stage error of 10.1% leaves its cell out and 9.9% keeps it, slow and fast} -body {
    lmap error {0.101 0.099 -0.101 -0.099} {
        dict get [aged_sense::onestage::verdict [case_of $error 0.0]] miss
    }
} -result {1 0 1 0}

test worse-edge {with unequal edges, in both orders, the worse edge decides} -body {
    lmap pair {{0.02 0.12} {0.12 0.02} {-0.05 0.03} {0.03 -0.05}} {
        set worst [aged_sense::onestage::verdict [case_of {*}$pair]]
        list [dict get $worst input_edge] [format %.2f [dict get $worst error]] [dict get $worst miss]
    }
} -result {{fall 0.12 1} {rise 0.12 1} {rise -0.05 0} {fall -0.05 0}}

test exclusions-whole-cell {a miss names every arc of its cell once, with the error of the worse edge} -body {
    set entries [aged_sense::onestage::exclusions $ebufn tt [case_of 0.24 0.09]]
    list [lmap entry $entries {lrange $entry 0 3}] [lsort -unique [lmap entry $entries {lindex $entry 5}]] \
        [string match "+24.0% on the rise input edge at 0.0017 pF*" [lindex $entries 0 4]]
} -result {{{A Z combinational path} {TE_B Z three_state_enable path} {TE_B Z three_state_disable path}} onestage 1}

test stage-design {the one-stage design of a cell is its chain stage between the ports, constants kept} -body {
    lmap cell [list $ebufn sky130_fd_sc_hd__o211ai_4] {
        lindex [dict get [aged_sense::onestage::design $cell] instances] 0 2
    }
} -result {{A in TE_B 1'b0 Z out} {A1 in A2 1'b0 B1 1'b1 C1 1'b1 Y out}}

test stage-design-missing {a cell kind that the chain does not hold fails} -body {
    failure {aged_sense::onestage::design sky130_fd_sc_hd__einvp_1}
} -result {the chain chain.v holds no stage of sky130_fd_sc_hd__einvp_1}

# A scratch build holding the flow's buf_2 at tt, with its netlist swapped for one whose output
# falls where OpenSTA expects it to rise, so ngspice's crossing measure of that edge fails
test failed-case {a case whose ngspice measure is missing fails the bench, and the exclusion list stays as it was} -body {
    set folder [scratch onestage-failed]
    foreach part {cells arcs models} {
        file copy [aged_sense::build_path $part] [file join $folder $part]
    }
    set cell sky130_fd_sc_hd__buf_2
    file mkdir [file join $folder meas tt] [file join $folder netlist tt] [file join $folder checks tt]
    file copy [aged_sense::build_path meas tt $cell.tcl] [file join $folder meas tt $cell.tcl]
    file copy $cases/buf2_inverting.spice [file join $folder netlist tt $cell.spice]
    set excluded [write_text [file join $folder checks tt excluded.tcl] "# nothing left out\n"]
    set saved $aged_sense::build
    set aged_sense::build $folder
    set message [failure {aged_sense::onestage::run [list $cell] tt 2}]
    set aged_sense::build $saved
    list [string match "one-stage cases at corner tt failed:*$cell:*measure path_mid_1 (mid crossing of net 1) failed*" $message] \
        [read_text $excluded] [file exists [file join $folder checks tt onestage.tcl]]
} -result [list 1 "# nothing left out\n" 0]

test unarced-case {a case whose library lacks the stage's arc cannot be timed and fails} -body {
    set folder [scratch onestage-cut]
    failure {aged_sense::onestage::case sky130_fd_sc_hd__a21oi_1 tt [cut_library $folder] $folder}
} -match glob -result {the one-stage case of sky130_fd_sc_hd__a21oi_1 cannot be timed at corner tt:*input B1 has no arc in */cut.lib}

test flow-cases {every cell that holds no state times within 10% on both edges at both corners, ebufn_2 at the written index of its lightest external capacitor, and none is left out} -body {
    set problems {}
    foreach corner $corners {
        set report [aged_sense::read_dict build/checks/$corner/onestage.tcl "one-stage report of $corner"]
        set excluded [aged_sense::read_dict build/checks/$corner/excluded.tcl "exclusion list of $corner"]
        aged_sense::onestage::print $corner $report
        foreach cell [built_cells $corner] {

            # A cell that holds state has no stage in the chain, and its register path is unbuilt
            if {[aged_sense::holds_state $cell]} {
                if {[dict exists $report $cell]} {
                    lappend problems "$corner $cell: a case of a cell that holds state"
                }
                continue
            }
            if {![dict exists $report $cell]} {
                lappend problems "$corner $cell: no case"
                continue
            }
            set miss [dict get [aged_sense::onestage::verdict [dict get $report $cell]] miss]
            set out [expr {[dict exists $excluded $cell] && "onestage" in [lmap entry [dict get $excluded $cell] {lindex $entry 5}]}]
            if {$miss || $out} {
                lappend problems "$corner $cell: miss $miss, left out $out"
            }
        }
        set lightest [lindex [aged_sense::grid::kit_axes $ebufn] 1 0]
        if {[dict get $report $ebufn load] != $lightest} {
            lappend problems "$corner $ebufn: case at [dict get $report $ebufn load] pF, not at the lightest external capacitor $lightest pF"
        }
    }
    set problems
} -result {}

cleanupTests
