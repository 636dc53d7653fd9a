# Nets of the path bench: the rows, their designs, the verdict, the exclusions and the flow's rows

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks nets.tcl]
source [file join $root flows cells.tcl]
set corners {tt tt_bti_10y}
set inv1 sky130_fd_sc_hd__inv_1
set ebufn sky130_fd_sc_hd__ebufn_2

# A timed row whose slews and edges are off by the given shares, in the order 0.1 rise, 0.1 fall,
# 1.0 rise, 1.0 fall
proc row_of {errors} {
    set result [dict create]
    foreach {slew edge} {0.1 rise 0.1 fall 1.0 rise 1.0 fall} error $errors {
        dict set result $slew $edge [aged_sense::paths::judge [expr {1.0 + $error}] 1.0]
    }
    return $result
}

proc rows_text {folder text} {
    write_text [file join [scratch $folder] nets.tcl] $text
}

test rows-read {the kit's rows are read, each naming its judged cell, driver and receivers} -body {
    set rows [aged_sense::nets::read_rows [aged_sense::nets::rows_file]]
    list [dict size $rows] [dict get $rows bus_15_a_high judges] [lindex [dict get $rows fanout_30_nand2_1 receivers] 0 2]
} -result {12 sky130_fd_sc_hd__ebufn_2 {B 1}}

test rows-garbled {a missing file, an odd list, a row without receivers, a count of 0 and a key too many fail} -body {
    list [string match "nets of the path bench not found: *" [failure {aged_sense::nets::read_rows /nonexistent/nets.tcl}]] \
        [failure {aged_sense::nets::read_rows [rows_text nets-odd "# odd\nrow"]}] \
        [failure {aged_sense::nets::read_rows [rows_text nets-empty "r {judges c driver {c A {}} receivers {}}"]}] \
        [failure {aged_sense::nets::read_rows [rows_text nets-zero "r {judges c driver {c A {}} receivers {{c A {} 0 {}}}}"]}] \
        [failure {aged_sense::nets::read_rows [rows_text nets-extra "r {judges c driver {c A {}} receivers {{c A {} 1 {}}} load 1}"]}]
} -match glob -result {1 {*: the rows are not a list of names and rows} {*: row r has no receivers} {*: row r: a receiver is a cell, its pin on the net, the levels of its other inputs, a count of at least 1 and the cell on its output or {}, not 'c A {} 0 {}'} {*: row r needs judges, driver and receivers, and nothing else}}

# Counted by hand: the driver, 3 disabled ebufn_2 with their Z on the net, and an inv_1 with its
# output left open; 4 nand2_1 each loaded by an inv_1
test design-hand {a row's design holds its driver, every receiver on the net with its levels, and each receiver's load} -body {
    set rows [aged_sense::nets::read_rows [aged_sense::nets::rows_file]]
    set bus [aged_sense::nets::design bus [dict get $rows bus_3_a_low]]
    set fanout [aged_sense::nets::design fanout [dict create judges sky130_fd_sc_hd__nand2_1 driver [list $inv1 A {}] \
        receivers [list [list sky130_fd_sc_hd__nand2_1 B {A 1} 4 $inv1]]]]
    list [llength [dict get $bus instances]] [lindex [dict get $bus instances] 0] [lindex [dict get $bus instances] 1] \
        [lindex [dict get $bus instances] 4] [llength [dict get $fanout instances]] [lrange [dict get $fanout instances] 1 2]
} -result [list 5 [list driver $ebufn {A in Z net TE_B 1'b0}] [list r1 $ebufn {Z net TE_B 1'b1 A 1'b0}] \
    [list r4 $inv1 {A net Y r4_out}] 9 [list [list r1 sky130_fd_sc_hd__nand2_1 {B net Y r1_out A 1'b1}] [list l1 $inv1 {A r1_out Y l1_out}]]]

test design-floating {a receiver input with no level, or a level on a pin the cell lacks, fails} -body {
    list [failure {aged_sense::nets::design r [dict create judges x driver [list $inv1 A {}] receivers [list [list sky130_fd_sc_hd__nand2_1 A {} 1 {}]]]}] \
        [failure {aged_sense::nets::design r [dict create judges x driver [list $inv1 A {C 1}] receivers [list [list $inv1 A {} 1 {}]]]}]
} -result {{row r: input B of sky130_fd_sc_hd__nand2_1 has no net and no level} {row r: sky130_fd_sc_hd__inv_1 has no input C to hold at '1'}}

test bound-just-past {a row 10.1% off misses and 9.9% holds, slow and fast} -body {
    lmap error {0.101 0.099 -0.101 -0.099} {
        dict get [aged_sense::nets::verdict [row_of [list 0.0 $error 0.0 0.0]]] miss
    }
} -result {1 0 1 0}

test worst-both-orders {with unequal slews and edges, in both orders, the worst decides} -body {
    lmap errors {{0.02 0.0 0.0 0.12} {0.12 0.0 0.0 0.02} {0.0 -0.05 0.03 0.0} {0.0 0.03 -0.05 0.0}} {
        set worst [aged_sense::nets::verdict [row_of $errors]]
        list [dict get $worst slew] [dict get $worst input_edge] [format %.2f [dict get $worst error]] [dict get $worst miss]
    }
} -result {{1.0 fall 0.12 1} {0.1 rise 0.12 1} {0.1 fall -0.05 0} {1.0 rise -0.05 0}}

test exclusions-whole-cell {a miss names every arc of the judged cell once, with the row's worst figure} -body {
    set entries [aged_sense::nets::exclusions bus_15_a_high $ebufn tt [aged_sense::nets::verdict [row_of {1.15 0.02 0.8 0.01}]]]
    list [lmap entry $entries {lrange $entry 0 3}] [lsort -unique [lmap entry $entries {lindex $entry 5}]] \
        [string match "+115.0% in row bus_15_a_high on the rise input edge at 0.1 ns*" [lindex $entries 0 4]]
} -result [list [lmap arc [dict get [aged_sense::arc_record $ebufn] arcs] {
    list [dict get $arc pin] [dict get $arc output] [dict get $arc type] path
} ] nets 1]

test no-rows {a kit without rows times none and says so} -body {
    aged_sense::kit::select ihp-sg13g2
    set file [aged_sense::nets::rows_file]
    aged_sense::kit::select sky130hd
    set file
} -result {}

# The rows the flow timed before the final write: each within 10% or its judged cell left out and
# listed, and a row not timed only for a cell that the build has not characterised
test flow-rows {every row is timed within 10%, or its judged cell is left out with its row in signoff/pending, at both corners} -body {
    set problems {}
    set pending [read_text signoff/pending]
    set rows [aged_sense::nets::read_rows [aged_sense::nets::rows_file]]
    foreach corner $corners {
        set report [aged_sense::read_dict build/checks/$corner/nets.tcl "nets report of $corner"]
        set excluded [aged_sense::read_dict build/checks/$corner/excluded.tcl "exclusion list of $corner"]
        aged_sense::nets::print $corner $report
        dict for {name row} $rows {
            if {[dict exists $report absent $name]} {
                set built [built_cells $corner]
                foreach cell [dict get $report absent $name] {
                    if {$cell in $built} {
                        lappend problems "$corner $name: not timed, though $cell is built"
                    }
                }
                continue
            }
            if {![dict exists $report timed $name]} {
                lappend problems "$corner $name: neither timed nor named"
                continue
            }
            set cell [dict get $row judges]
            if {[dict get [aged_sense::nets::verdict [dict get $report timed $name]] miss]} {
                set out [expr {[dict exists $excluded $cell] && "nets" in [lmap entry [dict get $excluded $cell] {lindex $entry 5}]}]
                set listed [regexp -line "^aged-sense:liberty:$cell/\[^ \]*\\s" $pending]
                if {!$out || !$listed} {
                    lappend problems "$corner $name: a miss, left out $out, listed $listed"
                }
            }
        }
    }
    set problems
} -result {}

cleanupTests
