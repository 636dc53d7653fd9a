# Pending check: rows that would hide an accuracy check are refused

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks pending.tcl]

set excluded [dict create \
    tt [dict create sky130_fd_sc_hd__inv_8 {{A Y combinational ecsm10 {13.73 ps}}}] \
    tt_bti_10y [dict create sky130_fd_sc_hd__o211ai_4 {{C1 Y combinational ecsm40 {2.11 ps}}}]]

# Bench scripts of a tree where the held-out bench is built and playback is not
set benches [scratch pending-checks]
write_text [file join $benches heldout.tcl] "# held-out bench\n"

proc refused {lines} {
    global excluded benches
    aged_sense::pending::problems [join $lines \n] $excluded $benches {sky130_fd_sc_hd__ebufn_2 sg13g2_ebufn_2}
}

test signoff-arcs {a signoff row on the arcs check is refused} -body {
    refused {{aged-sense:arcs:sky130_fd_sc_hd__ebufn_2   the disable arcs}}
} -result {{line 1, aged-sense:arcs:sky130_fd_sc_hd__ebufn_2: covers signoff's arcs items, which are accuracy checks}}

test view-tool {a tool: row on a delay, transition or energy item of the view's cell passes; on inv_1, on a capacitance or leakage item, on every cell or without tool: it is refused} -body {
    refused {
        {aged-sense:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/*   tool: signoff places the index outside the pin}
        {aged-sense:arcs:sky130_fd_sc_hd__ebufn_2/tt_bti_*/slew/*   tool: signoff places the index outside the pin}
        {aged-sense:arcs:sky130_fd_sc_hd__ebufn_2/tt/energy/*   tool: signoff counts the pin's charge outside}
        {aged-sense:arcs:sky130_fd_sc_hd__inv_1/tt/delay/*   tool: the delay misses}
        {aged-sense:arcs:sky130_fd_sc_hd__ebufn_2/tt/capacitance/*   tool: the capacitance misses}
        {aged-sense:arcs:sky130_fd_sc_hd__ebufn_2/tt/leakage/*   tool: the leakage misses}
        {aged-sense:arcs:*/tt/delay/*   tool: every cell}
        {aged-sense:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/*   the delay misses}
    }
} -result {{line 4, aged-sense:arcs:sky130_fd_sc_hd__inv_1/tt/delay/*: covers signoff's arcs items, which are accuracy checks} {line 5, aged-sense:arcs:sky130_fd_sc_hd__ebufn_2/tt/capacitance/*: covers signoff's arcs items, which are accuracy checks} {line 6, aged-sense:arcs:sky130_fd_sc_hd__ebufn_2/tt/leakage/*: covers signoff's arcs items, which are accuracy checks} {line 7, aged-sense:arcs:*/tt/delay/*: covers signoff's arcs items, which are accuracy checks} {line 8, aged-sense:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/*: covers signoff's arcs items, which are accuracy checks}}

test view-rows {no row may stand on the view but a tool: row that names one delay or slew item of its cell} -body {
    refused {
        {aged-sense-view:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/TE_B-Z~neg/rise/between   tool: signoff starts the enable from another state}
        {aged-sense-view:liberty:*/present   left out}
        {aged-sense-view:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/TE_B-Z~neg/rise/between   the slew misses}
        {aged-sense-view:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/*   tool: every slew}
        {aged-sense-view:arcs:sky130_fd_sc_hd__ebufn_2/tt/capacitance/Z   tool: the capacitance misses}
        {aged-sense-view:arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise   tool: the delay misses}
        {aged-sense*:liberty:sky130_fd_sc_hd__ebufn_2/tt/present   left out}
    }
} -result {{line 2, aged-sense-view:liberty:*/present: covers the view configuration aged-sense-view, which is signed off whole} {line 3, aged-sense-view:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/TE_B-Z~neg/rise/between: covers the view configuration aged-sense-view, which is signed off whole} {line 4, aged-sense-view:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/*: covers the view configuration aged-sense-view, which is signed off whole} {line 5, aged-sense-view:arcs:sky130_fd_sc_hd__ebufn_2/tt/capacitance/Z: covers the view configuration aged-sense-view, which is signed off whole} {line 6, aged-sense-view:arcs:sky130_fd_sc_hd__inv_1/tt/delay/A-Y/rise: covers the view configuration aged-sense-view, which is signed off whole} {line 7, aged-sense*:liberty:sky130_fd_sc_hd__ebufn_2/tt/present: covers the view configuration aged-sense-view, which is signed off whole} {line 7, aged-sense*:liberty:sky130_fd_sc_hd__ebufn_2/tt/present: covers the view configuration aged-sense-sg13g2-view, which is signed off whole}}

test view-cells {the view configuration's cells are read, and one that lists none or is missing fails} -body {
    set folder [scratch pending-view]
    set none [write_text [file join $folder none.toml] "kind = \"models\"\n\[library\]\ncells = \[\]\n"]
    list [aged_sense::pending::views_cells signoff] [failure {aged_sense::pending::view_cells $none}] \
        [aged_sense::pending::check signoff/pending build checks $folder]
} -match glob -result {{sky130_fd_sc_hd__ebufn_2 sg13g2_ebufn_2} {the view configuration */none.toml lists no cells under \[library\]} {{view configuration not found: */aged-sense-view.toml}}}

test signoff-liberty {a signoff row on a liberty item passes} -body {
    refused {{aged-sense:liberty:*/opensta   tool: OpenSTA warns on the disable groups}}
} -result {}

test reference-tool-reason {a reference row is refused even with a tool: reason} -body {
    refused {{aged-sense-1y:reference:sky130_fd_sc_hd__inv_8   tool: the kit table is off}}
} -result {{line 1, aged-sense-1y:reference:sky130_fd_sc_hd__inv_8: covers signoff's reference items, which are accuracy checks}}

test every-check {a row on every check of signoff covers both reference and arcs} -body {
    refused {{aged-sense:*   not signed off yet}}
} -result {{line 1, aged-sense:*: covers signoff's reference items, which are accuracy checks} {line 1, aged-sense:*: covers signoff's arcs items, which are accuracy checks}}

test glob-name {a row whose name is a glob over signoff is refused on arcs and on the view} -body {
    refused {{*:arcs:*   every arc}}
} -result {{line 1, *:arcs:*: covers the view configuration aged-sense-view, which is signed off whole} {line 1, *:arcs:*: covers the view configuration aged-sense-sg13g2-view, which is signed off whole} {line 1, *:arcs:*: covers signoff's arcs items, which are accuracy checks}}

test present {rows that leave a cell out pass, one corner or all} -body {
    refused {
        {aged-sense:liberty:sky130_fd_sc_hd__inv_8/tt/present   left out by the held-out bench}
        {aged-sense:liberty:*/present   left out by the held-out bench}
    }
} -result {}

test heldout-excluded {a held-out miss of an arc that the exclusion list leaves out passes} -body {
    refused {{miss:heldout:sky130_fd_sc_hd__o211ai_4/tt_bti_10y/C1-Y/combinational   left out}}
} -result {}

test heldout-kept {a held-out miss of an arc that the library keeps is refused} -body {
    refused {{miss:heldout:sky130_fd_sc_hd__o211ai_4/tt_bti_10y/B1-Y/combinational   misses}}
} -result {{line 1, miss:heldout:sky130_fd_sc_hd__o211ai_4/tt_bti_10y/B1-Y/combinational: lists a miss of the held-out bench on an arc that no exclusion list leaves out}}

test heldout-glob-excluded {a glob corner passes when a matching corner leaves the arc out} -body {
    refused {{miss:heldout:sky130_fd_sc_hd__o211ai_4/tt_bti_*/C1-Y/combinational   left out}}
} -result {}

test heldout-glob-kept {a glob corner is refused when only a corner it does not match leaves the arc out} -body {
    refused {{miss:heldout:sky130_fd_sc_hd__inv_8/tt_bti_*/A-Y/combinational   left out}}
} -result {{line 1, miss:heldout:sky130_fd_sc_hd__inv_8/tt_bti_*/A-Y/combinational: lists a miss of the held-out bench on an arc that no exclusion list leaves out}}

test grid-excluded {a grid miss of an arc that the exclusion list leaves out passes, one of a kept arc is refused} -body {
    refused {
        {miss:grid:sky130_fd_sc_hd__inv_8/tt/A-Y/combinational   left out by the cell judge}
        {miss:grid:sky130_fd_sc_hd__inv_8/tt_bti_10y/A-Y/combinational   left out by the cell judge}
    }
} -result {{line 2, miss:grid:sky130_fd_sc_hd__inv_8/tt_bti_10y/A-Y/combinational: lists a miss of the cell judge of the grid on an arc that no exclusion list leaves out}}

test heldout-test-case {a case of the held-out bench's own test file as a miss is refused} -body {
    refused {{miss:heldout.test:flow-report   fails}}
} -result {{line 1, miss:heldout.test:flow-report: lists a case of tests/heldout.test, the own test file of the held-out bench, as a miss}}

test other-test-case {a case of another test file as a miss passes, and so does the category row} -body {
    refused {
        {miss:*   a test case that fails, kept as a listed miss}
        {miss:flow.test:no-kit-values   two values equal the kit's}
    }
} -result {}

test mapping-path {a miss of the mapping bench's timed paths is refused, a left-out cell's row is kept} -body {
    refused {
        {miss:mapping.test:flow-library   ABC cannot map the design}
        {miss:mapping:compare_add/tt   the worst true path misses 10%}
        {aged-sense:liberty:sky130_fd_sc_hd__inv_8/tt/present   left out by the cell judge}
    }
} -result {{line 1, miss:mapping.test:flow-library: lists a case of tests/mapping.test, the own test file of the mapping bench, as a miss} {line 2, miss:mapping:compare_add/tt: lists a result of the mapping bench as a miss}}

test onestage-miss {a miss of a one-stage case, or of a case of its test file, is refused, and the left-out cell's row kept} -body {
    refused {
        {miss:onestage:sky130_fd_sc_hd__ebufn_2/tt   +24.0% on the rising edge}
        {miss:onestage.test:ebufn-one-stage-counted   fails}
        {aged-sense:liberty:sky130_fd_sc_hd__ebufn_2/*/present   left out by its one-stage case}
    }
} -result {{line 1, miss:onestage:sky130_fd_sc_hd__ebufn_2/tt: lists a result of the one-stage cases of the path bench as a miss} {line 2, miss:onestage.test:ebufn-one-stage-counted: lists a case of tests/onestage.test, the own test file of the one-stage cases of the path bench, as a miss}}

test paths-miss {a miss of the paths bench is refused} -body {
    refused {{miss:paths:tt/inverter_chain   off by 12%}}
} -result {{line 1, miss:paths:tt/inverter_chain: lists a result of the path bench as a miss}}

test unbuilt-playback {a bench without its script may stand unbuilt, as may a release} -body {
    refused {
        {unbuilt:checks:playback   not built yet}
        {unbuilt:release:pbti   next release}
    }
} -result {}

test unbuilt-built {a bench whose script exists may not stand unbuilt} -body {
    string map [list $benches BENCHES] [refused {{unbuilt:checks:heldout   not built yet}}]
} -result {{line 1, unbuilt:checks:heldout: calls the bench heldout unbuilt, but BENCHES/heldout.tcl exists}}

test garbled {a key with no reason and a key with no colon are refused, comments and blank lines skipped} -body {
    refused {
        {# rows}
        {}
        {aged-sense:liberty:*/present}
        {heldout   left out}
    }
} -result {{line 3, 'aged-sense:liberty:*/present': cannot read a key and a reason} {line 4, 'heldout   left out': key is not NAME:CHECK or NAME:CHECK:ITEM}}

test missing-pending {a missing pending file fails} -body {
    aged_sense::pending::check [file join $cases nothing_here] build $benches
} -match glob -result {{pending list not found: *nothing_here}}

test exclusions-read {the exclusion list of every corner is read into one dict} -body {
    set build [scratch pending-build]
    dict for {corner cells} $excluded {
        aged_sense::write_dict [file join $build checks $corner excluded.tcl] "arcs left out at corner $corner" $cells
    }
    expr {[aged_sense::pending::exclusions $build] eq $excluded}
} -result 1

test flow-pending {no row of signoff/pending puts an accuracy check on the list, against the flow's exclusions} -body {
    aged_sense::pending::check signoff/pending build checks
} -result {}

cleanupTests
