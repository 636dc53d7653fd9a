# discover_arcs: switch-level function, arcs, senses and the kit comparison

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::aged_sense::build [scratch switch]
set a21oi sky130_fd_sc_hd__a21oi_1
foreach cell $flowCells {
    define_cell $cell -netlist cells/$cell.spice -mirror
}

proc analyse {cell} {
    return [aged_sense::switch::analyse [aged_sense::cell_record $cell]]
}

proc arc_of {arcs pin} {
    foreach arc $arcs {
        if {[dict get $arc pin] eq $pin} {
            return $arc
        }
    }
    error "no arc from $pin"
}

test a21oi-function {the a21oi_1 function is the sum of its prime implicants} -body {
    dict get [analyse $a21oi] functions Y
} -result {(!A2&!B1) | (!A1&!B1)}

test a21oi-b1-states {B1 is sensitised in three side states, each negative} -body {
    set arc [arc_of [dict get [analyse $a21oi] arcs] B1]
    list [dict get $arc sense] [lmap state [dict get $arc states] {aged_sense::switch::vector_text [dict get $state side]}] \
        [lsort -unique [lmap state [dict get $arc states] {dict get $state edges}]]
} -result {negative_unate {A1=0,A2=0 A1=0,A2=1 A1=1,A2=0} {{{rise fall} {fall rise}}}}

test a21oi-a1-state {A1 is sensitised only with A2 high and B1 low} -body {
    set arc [arc_of [dict get [analyse $a21oi] arcs] A1]
    lmap state [dict get $arc states] {aged_sense::switch::vector_text [dict get $state side]}
} -result {A2=1,B1=0}

test buf2-internal-net {the buf_2 internal net is found as the inverse of A, the function is X = A and the arc positive_unate} -body {
    set record [aged_sense::cell_record sky130_fd_sc_hd__buf_2]
    set result [analyse sky130_fd_sc_hd__buf_2]
    set arcs [dict get $result arcs]
    list [dict get [aged_sense::switch::gate_signals $record] a_bar] [dict get $result functions X] \
        [llength $arcs] [dict get [lindex $arcs 0] sense] [dict get [lindex $arcs 0] pin]
} -result {f(10) A 1 positive_unate A}

test buf2-undriven-output {a buf_2 netlist without its output stage, X never driven, is refused} -body {
    failure {define_cell sky130_fd_sc_hd__buf_2 -netlist $cases/buf2_no_output.spice}
} -result {sky130_fd_sc_hd__buf_2: port X is connected to no device}

test inv8-arc {inv_8 has one negative arc with one state} -body {
    set arcs [dict get [analyse sky130_fd_sc_hd__inv_8] arcs]
    list [llength $arcs] [dict get [lindex $arcs 0] sense] [llength [dict get [lindex $arcs 0] states]]
} -result {1 negative_unate 1}

test truth-table {the switch-level truth table of a21oi_1 Y, A1 most significant} -body {
    dict get [aged_sense::switch::truth_tables [aged_sense::cell_record $a21oi]] Y
} -result {1 0 1 0 1 0 0 0}

test senses-positive-and-non-unate {the sense rule on hand-made tables, in both orders} -body {
    set record [dict create name hand]
    set inputs {A B}
    set buffer [aged_sense::switch::arcs $record {Y {0 0 1 1}} $inputs Y]
    set xnor [aged_sense::switch::arcs $record {Y {1 0 0 1}} $inputs Y]
    set xnorFlipped [aged_sense::switch::arcs $record {Y {0 1 1 0}} $inputs Y]
    list [lmap arc $buffer {dict get $arc sense}] [lmap arc $xnor {dict get $arc sense}] [lmap arc $xnorFlipped {dict get $arc sense}]
} -result {positive_unate {non_unate non_unate} {non_unate non_unate}}

test function-evaluator {Liberty expressions with !, ', &, space, |, + and ^} -body {
    set values {A 1 B 0 C 1}
    lmap text {{(!A&!B) | (!A2&!B)} {A B} {A' + C} {A ^ C} {!(A&C)} {A*(B+C)}} {
        failure-or-value $text $values
    }
} -setup {
    proc failure-or-value {text values} {
        if {[catch {aged_sense::switch::evaluate_function $text $values} result]} {
            return error
        }
        return $result
    }
} -result {error 0 1 0 0 1}

test function-garbled {a function with a stray character is refused} -body {
    failure {aged_sense::switch::evaluate_function {A & # B} {A 1 B 1}}
} -result {cannot read function 'A & # B'}

test cover-xnor {the cover of an XNOR table is its two minterms} -body {
    aged_sense::switch::sop {A B} {1 0 0 1} 1
} -result {(!A&!B) | (A&B)}

test cover-dont-care {high impedance vectors are don't cares of the function} -body {
    aged_sense::switch::sop {A TE_B} {0 Z 1 Z} 1 Z
} -result {A}

test kitdiff-cells {no cell of the set has an unequal function or form, or lacks a kit arc that signoff/pending does not name as unbuilt} -body {
    set pending [read_text signoff/pending]
    set found {}
    foreach cell $flowCells {
        set named [unbuilt_arcs $pending $cell]
        foreach line [aged_sense::kitdiff [analyse $cell]] {
            if {[regexp {^(function \S+ unequal|three_state \S+ unequal|form unequal|(ff|latch) \S+ unequal|arc ours |kit:)} $line]
                    || ([regexp {^arc kit } $line] && !([regexp {^arc kit (\S+) \S+ (\S+)$} $line -> pin type] && "$pin $type" in $named))} {
                lappend found "$cell: $line"
            }
        }
    }
    set found
} -result {}

test kitdiff-unequal-function {an unequal function and a missing kit arc are recorded, not raised} -body {
    set result [analyse $a21oi]
    dict set result truth Y {1 0 1 0 1 0 0 1}
    dict set result arcs [lrange [dict get $result arcs] 0 1]
    aged_sense::kitdiff $result
} -match glob -result {{function Y unequal: * at A1=1,A2=1,B1=1} {arc both Y A1 combinational negative_unate} {arc both Y A2 combinational negative_unate} {arc kit Y B1 combinational negative_unate}}

test kitdiff-wrong-sense {a wrong sense shows as an arc of ours and a kit arc we lack} -body {
    set result [analyse $a21oi]
    set arcs [dict get $result arcs]
    lset arcs 0 [dict replace [lindex $arcs 0] sense positive_unate]
    dict set result arcs $arcs
    lsearch -all -inline [aged_sense::kitdiff $result] "arc *A1*"
} -result {{arc kit Y A1 combinational negative_unate} {arc ours Y A1 combinational positive_unate}}

test ebufn-senses {ebufn_2 TE_B enables on its falling edge and disables on its rising edge, as in the kit} -body {
    set result [analyse sky130_fd_sc_hd__ebufn_2]
    lmap arc [dict get $result arcs] {
        list [dict get $arc pin] [dict get $arc type] [dict get $arc sense] \
            [lmap state [dict get $arc states] {list [aged_sense::switch::vector_text [dict get $state side]] [dict get $state edges]}]
    }
} -result {{A combinational positive_unate {{TE_B=0 {{rise rise} {fall fall}}}}} {TE_B three_state_enable negative_unate {{A=0 {{fall fall}}} {A=1 {{fall rise}}}}} {TE_B three_state_disable positive_unate {{A=0 {{rise rise}}} {A=1 {{rise fall}}}}}}

# einvp_1 is not in the set; it is the one kit cell here whose enable is active high
test einvp-senses {einvp_1 TE enables on its rising edge and disables on its falling edge, with both output edges and the kit's senses} -body {
    define_cell sky130_fd_sc_hd__einvp_1 -netlist $cases/einvp_1.spice -mirror
    set result [analyse sky130_fd_sc_hd__einvp_1]
    list [dict get $result functions Z] [dict get $result three_state Z] [lmap arc [dict get $result arcs] {
        if {[dict get $arc pin] ne "TE"} continue
        list [dict get $arc type] [dict get $arc sense] \
            [lmap state [dict get $arc states] {list [aged_sense::switch::vector_text [dict get $state side]] [dict get $state edges]}]
    }] [lsearch -all -inline [aged_sense::kitdiff $result] "arc *TE*"]
} -result {!A !TE {{three_state_enable positive_unate {{A=0 {{rise rise}}} {A=1 {{rise fall}}}}} {three_state_disable negative_unate {{A=0 {{fall fall}}} {A=1 {{fall rise}}}}}} {{arc both Z TE three_state_disable negative_unate} {arc both Z TE three_state_enable positive_unate}}}

test ebufn-three-state {the three_state condition of ebufn_2 Z is TE_B} -body {
    set result [analyse sky130_fd_sc_hd__ebufn_2]
    list [dict get $result functions Z] [dict get $result three_state Z]
} -result {A TE_B}

test xnor2-states {each xnor2 input is non-unate with one state of each sense} -body {
    set result [analyse sky130_fd_sc_hd__xnor2_1]
    lmap arc [dict get $result arcs] {
        list [dict get $arc pin] [dict get $arc sense] [lmap state [dict get $arc states] {
            list [aged_sense::switch::when [dict get $state side]] [dict get $state sense]
        }]
    }
} -result {{A non_unate {{!B negative_unate} {B positive_unate}}} {B non_unate {{!A negative_unate} {A positive_unate}}}}

test mux2i-states {mux2i S is non-unate, A0 and A1 are negative with two states each} -body {
    set result [analyse sky130_fd_sc_hd__mux2i_1]
    lmap arc [dict get $result arcs] {
        list [dict get $arc pin] [dict get $arc sense] [llength [dict get $arc states]]
    }
} -result {{A0 negative_unate 2} {A1 negative_unate 2} {S non_unate 2}}

test o211ai-states {o211ai_4 B1 and C1 have three states each} -body {
    set result [analyse sky130_fd_sc_hd__o211ai_4]
    lmap arc [dict get $result arcs] {
        list [dict get $arc pin] [dict get $arc sense] [llength [dict get $arc states]]
    }
} -result {{A1 negative_unate 1} {A2 negative_unate 1} {B1 negative_unate 3} {C1 negative_unate 3}}

test kitdiff-when {the kit's xnor2 groups without when are recorded as expected differences} -body {
    lsearch -all -inline [aged_sense::kitdiff [analyse sky130_fd_sc_hd__xnor2_1]] when*
} -result {{when Y A negative_unate ours !B kit none} {when Y A positive_unate ours B kit none} {when Y B negative_unate ours !A kit none} {when Y B positive_unate ours A kit none}}

test kitdiff-three-state {an unequal three_state condition is recorded} -body {
    set result [analyse sky130_fd_sc_hd__ebufn_2]
    dict set result truth Z {0 Z 1 1}
    lsearch -all -inline [aged_sense::kitdiff $result] three_state*
} -result {{three_state Z unequal: ours TE_B, kit (TE_B), at A=1,TE_B=1}}

test discover-needs-record {discover_arcs without define_cell ends with a clear error} -body {
    failure {discover_arcs sky130_fd_sc_hd__nothing}
} -match glob -result "cell record of sky130_fd_sc_hd__nothing (run define_cell first) not found: *"

cleanupTests
