# Mapping bench: one mapping with the cells every judged corner writes whole, timed at each corner

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks mapping.tcl]
set corners {tt tt_bti_10y}

# The mapping bench runs before the suite in make test, and its reports are read here
proc mapping_report {name} {
    aged_sense::read_dict build/checks/mapping/tt/$name.tcl "mapping report of $name (run checks/mapping.tcl first)"
}

# Kinds outside the flow's cells, corners without a worst path, and edges of the worst true path
# past 10%
proc report_problems {result} {
    global corners flowCells
    set problems [lmap kind [dict get $result kinds] {if {$kind in $flowCells} continue; set kind}]
    foreach corner $corners {
        if {![dict exists $result arrival $corner] || [dict get $result arrival $corner] <= 0} {
            lappend problems "$corner: no worst path"
            continue
        }
        foreach edge {rise fall} {
            set entry [dict get $result paths $corner edges $edge]
            if {[dict get $entry ratio] > 1.0} {
                lappend problems [format "%s %s: %+.2f%%" $corner $edge [expr {[dict get $entry error] * 100}]]
            }
        }
    }
    return $problems
}

test flow-library {the design was mapped once with the flow's cells, and its worst true path times within 10% on both edges at both corners} -body {
    set result [mapping_report mapping]
    puts "mapping.v: [dict get $result instances] cells of [dict get $result kinds], worst paths [dict get $result arrival]"
    report_problems $result
} -result {}

test second-design {a 2-bit adder and compare maps to at least five of our cell kinds, and its worst true path times within 10% at both corners} -body {
    set result [mapping_report compare_add]
    puts "compare_add.v: [dict get $result instances] cells of [dict get $result kinds], worst paths [dict get $result arrival]"
    list [expr {[llength [dict get $result kinds]] >= 5}] [report_problems $result]
} -result {1 {}}

test report-problems {a path 10.1% off, a kind outside the flow's cells and a corner without a path are each reported} -body {
    set edges [dict create rise [dict create ratio 1.01 error 0.101] fall [dict create ratio 0.99 error -0.099]]
    report_problems [dict create kinds [list sky130_fd_sc_hd__inv_1 nokit_cell] arrival {tt 0.5} \
        paths [dict create tt [dict create edges $edges]]]
} -result {nokit_cell {tt rise: +10.10%} {tt_bti_10y: no worst path}}

test missing-report {a design the bench did not report fails} -body {
    failure {mapping_report nothing_here}
} -match glob -result {mapping report of nothing_here (run checks/mapping.tcl first) not found: *nothing_here.tcl}

test dont-use {a cell missing from a corner's library or with a left-out arc there is kept from the mapping} -body {
    set expected {}
    foreach corner $corners {
        set written [aged_sense::mapping::library_cells [aged_sense::mapping::library_path $corner]]
        set excluded [aged_sense::read_dict build/checks/$corner/excluded.tcl excluded]
        foreach cell $flowCells {
            if {![dict exists $written $cell] || [dict exists $excluded $cell]} {
                lappend expected $cell
            }
        }
    }
    expr {[aged_sense::mapping::dont_use $flowCells $corners] eq [lsort -unique $expected]}
} -result 1

test dont-use-honoured {Yosys maps without the cells it is told not to use} -body {
    set avoided {sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__nor2_1}
    set mapped [aged_sense::mapping::map $cases/compare_add.v [aged_sense::mapping::library_path tt] $avoided [scratch mapping-avoid]]
    set kinds [lsort -unique [lmap entry [aged_sense::verilog::instances [read_text $mapped]] {lindex $entry 1}]]
    list [expr {[llength $kinds] > 0}] [lmap cell $avoided {expr {$cell in $kinds}}]
} -result {1 {0 0}}

test left-out-arc {a mapped netlist holding a cell whose library lacks one of its arcs fails the path report} -body {
    set folder [scratch mapping-cut]
    set netlist "module one (a, b, c, y);\n  input a, b, c;\n  output y;\n  sky130_fd_sc_hd__a21oi_1 u1 (\n    .A1(a),\n    .A2(b),\n    .B1(c),\n    .Y(y)\n  );\nendmodule\n"
    aged_sense::mapping::missing_arcs [aged_sense::verilog::instances $netlist] [cut_library $folder]
} -match glob -result {{instance u1 (sky130_fd_sc_hd__a21oi_1): */cut.lib has no combinational arc from B1} {instance u1 (sky130_fd_sc_hd__a21oi_1): input B1 has no arc in */cut.lib}}

test instances-read {the instances of a mapped netlist are read with their pins and nets} -body {
    aged_sense::verilog::instances "module m (a, y);\n  sky130_fd_sc_hd__buf_2 _3_ (\n    .A(a\[0\]),\n    .X(_1_)\n  );\n  sky130_fd_sc_hd__nor2_1 _4_ (\n    .A(_1_),\n    .B(b),\n    .Y(y)\n  );\nendmodule\n"
} -result {{_3_ sky130_fd_sc_hd__buf_2 {A {a[0]} X _1_}} {_4_ sky130_fd_sc_hd__nor2_1 {A _1_ B b Y y}}}

test missing-library {a corner without its library fails, and a corner of no kit is refused} -body {
    list [failure {aged_sense::mapping::run $cases/mapping.v {tt_bti_none} $flowCells [scratch mapping-missing]}] \
        [failure {aged_sense::mapping::run $cases/mapping.v {nokit} $flowCells [scratch mapping-missing]}]
} -match glob -result {{library not found: *tt_bti_none*} {corner nokit belongs to no kit of the table*}}

test missing-design {a missing design fails} -body {
    failure {aged_sense::mapping::map $cases/nothing_here.v [aged_sense::mapping::library_path tt] {} [scratch mapping-missing]}
} -match glob -result {design not found: *nothing_here.v}

cleanupTests
