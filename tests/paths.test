# Path bench: path reports, the 10% bound, the chain at each corner and a mapped worst path

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks paths.tcl]
set corners {tt tt_bti_10y}

proc chain_report {corner edge} {
    read_text build/checks/$corner/paths/chain/$edge.sta.log
}

# The Delay column of every instance output line, summed here apart from read_path; the tt
# library leaves ebufn_2 out, so nine of the chain's ten kinds are timed
test hand-sum {a path delay equals the hand sum of the cell delays that OpenSTA reports for it} -body {
    set report [chain_report tt rise]
    set sum 0.0
    set count 0
    foreach line [split $report \n] {
        if {[regexp {^\s+[0-9.]+\s+[0-9.]+\s+([0-9.]+)\s+[0-9.]+\s+[v^]\s+u[0-9]+/[A-Z]} $line -> delay]} {
            set sum [expr {$sum + $delay}]
            incr count
        }
    }
    set path [aged_sense::paths::read_path $report]
    list $count [llength [dict get $path stages]] [expr {abs($sum - [dict get $path arrival]) < 5e-5}] \
        [expr {abs([tcl::mathop::+ {*}[lmap stage [dict get $path stages] {dict get $stage delay}]] - $sum) < 5e-5}]
} -result {9 9 1 1}

test read-path-edges {the chain report at tt starts and ends on the input's edge after eight inversions} -body {
    lmap edge {rise fall} {
        set path [aged_sense::paths::read_path [chain_report tt $edge]]
        list [dict get $path start] [dict get $path start_edge] [dict get $path end] [dict get $path edge]
    }
} -result {{in rise out rise} {in fall out fall}}

test read-path-garbled {a report with no arrival, or one that ends inside an instance, fails} -body {
    set report [chain_report tt rise]
    list [failure {aged_sense::paths::read_path [regsub {data arrival time} $report {}]}] \
        [failure {aged_sense::paths::read_path [regsub -line {^.* out \(out\)$} $report {}]}]
} -match glob -result {{OpenSTA reported no path: *} {the path does not run from a port to a port: in to u10/Y}}

test bound-just-past {a path 10.1% off fails and 9.9% passes, fast and slow} -body {
    lmap sta {1.101 1.099 0.899 0.901} {
        expr {[dict get [aged_sense::paths::judge $sta 1.0] ratio] > 1.0}
    }
} -result {1 0 1 0}

test worst-both-orders {the worst path is the one furthest past its bound, in either order} -body {
    set small [aged_sense::paths::judge 1.02 1.0]
    set large [aged_sense::paths::judge 0.95 1.0]
    list [dict get [aged_sense::worst_entry [list $small $large]] sta] [dict get [aged_sense::worst_entry [list $large $small]] sta]
} -result {0.95 0.95}

test by-arrival-both-orders {paths are taken latest first from unequal arrivals in either order} -body {
    set paths [list [dict create name early arrival 0.30] [dict create name late arrival 0.45] [dict create name middle arrival 0.4]]
    list [lmap path [aged_sense::paths::by_arrival $paths] {dict get $path name}] \
        [lmap path [aged_sense::paths::by_arrival [lreverse $paths]] {dict get $path name}]
} -result {{late middle early} {late middle early}}

test bypass-last {a kind taken out at the end leaves its input net driving the output port} -body {
    set design [aged_sense::paths::bypass [aged_sense::verilog::read_design $cases/chain.v] sky130_fd_sc_hd__inv_1]
    set last [lindex [dict get $design instances] end]
    list [llength [dict get $design instances]] [lindex $last 0] [dict get [lindex $last 2] Y]
} -result {9 u9 out}

test bypass-first {a kind taken out at the start feeds the input port to the next stage} -body {
    set design [aged_sense::paths::bypass [aged_sense::verilog::read_design $cases/chain.v] {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__nand2_1}]
    set first [lindex [dict get $design instances] 0]
    list [lindex $first 0] [dict get [lindex $first 2] A]
} -result {u3 in}

# A scratch build whose tt library is the flow's without inv_8, and a pending list with and
# without that cell's row
test missing-kind-row {a kind missing at a corner with no pending row fails; with its row it is named} -body {
    set folder [scratch paths-pending]
    write_text [file join $folder lib tt aged_sense_tt.lib] [drop_cell [read_text [aged_sense::mapping::library_path tt]] sky130_fd_sc_hd__inv_8]
    foreach part {cells arcs models} {
        file copy [aged_sense::build_path $part] [file join $folder $part]
    }
    set savedBuild $aged_sense::build
    set savedPending $aged_sense::paths::pending
    set aged_sense::build $folder
    set result {}
    set ebufn "aged-sense:liberty:sky130_fd_sc_hd__ebufn_2/*/present   left out\n"
    foreach rows [list $ebufn "${ebufn}aged-sense:liberty:sky130_fd_sc_hd__inv_8/tt/present   left out\n"] {
        set aged_sense::paths::pending [write_text [file join $folder pending] $rows]
        lappend result [failure {aged_sense::paths::chain tt}] [aged_sense::paths::pending_row sky130_fd_sc_hd__inv_8 tt]
    }
    set aged_sense::build $savedBuild
    set aged_sense::paths::pending $savedPending
    set result
} -match glob -result {{corner tt does not write sky130_fd_sc_hd__inv_8, and no pending row names it} {} {netlist of corner tt not found: *} aged-sense:liberty:sky130_fd_sc_hd__inv_8/tt/present}

test unarced-input {an instance input with no arc in the library fails, and so does a cell the library lacks} -body {
    set folder [scratch paths-cut]
    set design [aged_sense::verilog::read_design [write_text [file join $folder one.v] \
        "module one (a, b, c, y);\n  input a, b, c;\n  output y;\n  wire n;\n  sky130_fd_sc_hd__a21oi_1 u1 (.A1(a), .A2(b), .B1(c), .Y(n));\n  sky130_fd_sc_hd__inv_8 u2 (.A(n), .Y(y));\nendmodule\n"]]
    set library [write_text [file join $folder dropped.lib] [drop_cell [read_text [cut_library $folder]] sky130_fd_sc_hd__inv_8]]
    aged_sense::paths::unarced_inputs $design $library
} -match glob -result {{instance u1 (sky130_fd_sc_hd__a21oi_1): input B1 has no arc in */dropped.lib} {instance u2: */dropped.lib has no cell sky130_fd_sc_hd__inv_8}}

test missing-library {a corner without its library fails} -body {
    failure {aged_sense::paths::chain nokit}
} -match glob -result {library not found: *nokit*}

test missing-netlist {a deck at a corner without its netlists fails} -body {
    set design [aged_sense::verilog::read_design $cases/chain.v]
    set path [aged_sense::paths::read_path [chain_report tt rise]]
    failure {aged_sense::paths::deck $design $path $aged_sense::paths::stimulus {} nokit path}
} -match glob -result {netlist of corner nokit not found: *nokit*}

test missing-design {a missing chain or mapped netlist fails} -body {
    failure {aged_sense::verilog::read_design $cases/nothing_here.v}
} -match glob -result {netlist not found: *nothing_here.v}

test assign-constant {an output assigned a constant cannot be timed and is refused} -body {
    set folder [scratch paths-assign]
    set design [aged_sense::verilog::read_design [write_text [file join $folder joined.v] \
        "module joined (a, y, z);\n  input a;\n  output y, z;\n  wire n;\n  sky130_fd_sc_hd__inv_8 u1 (.A(a), .Y(n));\n  assign y = n;\n  assign z = 1'b0;\nendmodule\n"]]
    dict get [lindex [dict get $design instances] 0] 2
} -returnCodes error -match glob -result {*cannot time through 'assign z = 1'b0'}

test assign-net {an assign of a net to an output port renames the net at the driving pin} -body {
    set folder [scratch paths-assign]
    set design [aged_sense::verilog::read_design [write_text [file join $folder joined.v] \
        "module joined (a, y);\n  input a;\n  output \[1:0\] y;\n  wire n;\n  sky130_fd_sc_hd__inv_8 u1 (.A(a), .Y(n));\n  sky130_fd_sc_hd__inv_8 u2 (.A(a), .Y(y\[0\]));\n  assign y\[1\] = n;\nendmodule\n"]]
    list [dict get $design outputs] [lmap entry [dict get $design instances] {dict get [lindex $entry 2] Y}]
} -result {{{y[1]} {y[0]}} {{y[1]} {y[0]}}}

# y = nor(nand(a, b), nor(a, c)): the levels b = 1 and c = 0 come first in the count and let a
# rising a make both inputs of u3 fall, while b = 1 and c = 1 hold u3's B low
proc reconverging {folder} {
    aged_sense::verilog::read_design [write_text [file join $folder reconverging.v] \
        "module reconverging (a, b, c, y);\n  input a, b, c;\n  output y;\n  wire n, m;\n  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(b), .Y(n));\n  sky130_fd_sc_hd__nor2_1 u2 (.A(a), .B(c), .Y(m));\n  sky130_fd_sc_hd__nor2_1 u3 (.A(n), .B(m), .Y(y));\nendmodule\n"]
}

proc path_through {stages} {
    dict create start a start_edge rise end y stages [lmap {instance from to edge} $stages {
        dict create instance $instance cell [lindex [lsearch -inline -index 0 [dict get $::design instances] $instance] 1] from $from to $to edge $edge
    }]
}

test sensitising-hand {levels worked out by hand: b = 1 and c = 1 for a through u1, taken before the earlier levels that switch a side input} -body {
    set design [reconverging [scratch paths-hand]]
    aged_sense::paths::sensitising $design [path_through {u1 A Y fall u3 A Y rise}]
} -result {{b 1 c 1} {}}

test sensitising-reconverging {a path whose side input must switch with it is found, and the side net named} -body {
    set design [reconverging [scratch paths-hand]]
    aged_sense::paths::sensitising $design [path_through {u2 A Y fall u3 B Y rise}]
} -result {{b 1 c 0} n}

test sensitising-false {a path that no levels sensitise fails} -body {
    set design [reconverging [scratch paths-hand]]
    failure {aged_sense::paths::sensitising $design [path_through {u1 A Y fall u3 A Y fall}]}
} -result {no levels of the other inputs of reconverging sensitise its path from a to y}

test evaluate-undriven {a net that no input or cell drives cannot be evaluated} -body {
    set design [reconverging [scratch paths-hand]]
    failure {aged_sense::paths::evaluate $design {a 1 b 1}}
} -result {nets of reconverging cannot be evaluated: instances u2 u3 have inputs that no input or cell drives}

# An inverting stage by hand: the input rises through 20%, 50% and 80% at 40, 70 and 100 ps, and
# the output falls through 80%, 50% and 20% at 95, 120 and 165 ps
proc stage_log {folder {dropped {}}} {
    set text ""
    foreach {name picoseconds} {path_low_0 40 path_mid_0 70 path_high_0 100 path_last_0 70 path_high_1 95 path_mid_1 120 path_low_1 165 path_last_1 120} {
        if {$name ne $dropped} {
            append text [format "%-20s=  %.6e\n" $name [expr {$picoseconds * 1e-12}]]
        }
    }
    write_text [file join $folder run.log] $text
    return $folder
}

test stage-slew-hand {hand crossings give a stage delay of 50 ps and a slew of 70 ps, and a log missing a crossing fails} -body {
    set folder [scratch paths-stage-log]
    set read [aged_sense::paths::read_run [stage_log $folder] 1]
    set stage [lindex [dict get $read stages] 0]
    list [format %.4f [dict get $read delay]] [format %.4f [dict get $stage delay]] [format %.4f [dict get $stage slew]] \
        [failure {aged_sense::paths::read_run [stage_log $folder path_low_1] 1}]
} -match glob -result {0.0500 0.0500 0.0700 {measure path_low_1 (low crossing of net 1) failed in */paths-stage-log/deck.sp}}

# A net rising through half the supply three times, falling twice between: the bench takes its
# last rising crossing, 2.5 ns, and the start's 0.5 ns gives a delay of 2 ns. Ending low, the same
# net has its last rising crossing at 2.5 ns but its last crossing of the middle at 3.5 ns.
proc crossing_run {folder ending} {
    set measures [aged_sense::paths::crossing_measures {n_in n_out} {rise rise}]
    set deck [join [list "* a net that crosses the middle three times" \
        "Vin n_in 0 PWL(0 0 1n 1.8)" "Rin n_in 0 1k" \
        "Vout n_out 0 PWL(0 0 1n 1.8 1.2n 1.8 2n 0 3n 1.8 $ending)" "Rout n_out 0 1k" \
        ".control" "tran 1p 5n" {*}$measures ".endc" ".end"] \n]
    write_text [file join $folder deck.sp] "$deck\n"
    exec ngspice -b [file join $folder deck.sp] > [file join $folder run.log] 2>@1
    return $folder
}

test last-crossing {a net that crosses the middle three times times its stage at the last crossing, and one that ends on the wrong side fails} -body {
    set high [aged_sense::paths::read_run [crossing_run [scratch paths-crossing-high] "5n 1.8"] 1]
    list [format %.4f [dict get $high delay]] \
        [failure {aged_sense::paths::read_run [crossing_run [scratch paths-crossing-low] "4n 0 5n 0"] 1}]
} -match glob -result {2.0000 {net 1 ends on the wrong side in */paths-crossing-low/deck.sp: its last crossing of the middle, at 3.5000 ns, goes against its edge, whose last one is at 2.5000 ns}}

set inverter sky130_fd_sc_hd__inv_1
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]

# The output slew of inv_1 on each output edge at one point, from the path deck and from the arc
# deck; runs inside the pool. The hand path gives its stage the input slew, which only
# bounds the time step.
proc stage_slews {design slew load} {
    global inverter
    set stimulus [dict create slew $slew load $load]
    set folders [dict create]
    foreach input {rise fall} output {fall rise} {
        set stage [dict create instance u1 cell $inverter from A to Y from_edge $input edge $output delay 0.1 slew $slew cap $load]
        set path [dict create start in start_edge $input start_slew $slew end out edge $output arrival 0.1 stages [list $stage]]
        dict set folders $output [aged_sense::deck::prepare [aged_sense::build_path checks tt paths stage $input] \
            [aged_sense::paths::deck $design $path $stimulus {} tt stage]]
    }
    aged_sense::deck::submit [dict values $folders]
    set slews [dict create]
    dict for {output folder} $folders {
        dict set slews $output path [dict get [lindex [dict get [aged_sense::paths::read_run $folder 1] stages] 0] slew]
    }

    # Second simulation
    set arcRecord [aged_sense::arc_record $inverter]
    set record [aged_sense::char::simulation_record $inverter $arcRecord]
    set points [lmap spec [aged_sense::char::table_specs [dict get $arcRecord arcs]] {
        dict merge $spec [dict create slew $slew load $load bound ramp first 1]
    }]
    set runs [aged_sense::char::arc_runs $record tt [aged_sense::char::corner_netlist $inverter tt] \
        [aged_sense::build_path runs tt $inverter] stage $points]
    foreach point [aged_sense::char::simulate $runs $record] {
        dict set slews [dict get $point output_edge] arc [dict get $point transition]
    }
    return $slews
}

# The edges of inv_1 differ by more than the allowance, so a swapped edge fails as well
test stage-slew-second-simulation {the simulated stage slew of inv_1 at 0.08 ns and 0.008 pF matches the arc deck within 2% or 1 ps on both output edges} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch paths-second-simulation]
    try {
        define_cell $inverter -netlist cells/$inverter.spice -mirror
        discover_arcs $inverter -jobs $jobs
        set design [dict create top stage inputs in outputs out instances [list [list u1 $inverter {A in Y out}]]]
        set outcome [dict get [aged_sense::deck::run_all [list slews [list stage_slews $design 0.08 0.008]]] slews]
    } finally {
        set aged_sense::build $saved
    }
    if {[lindex $outcome 0] ne "ok"} {
        error [lindex $outcome 1]
    }
    set slews [lindex $outcome 1]
    set problems {}
    foreach edge {rise fall} {
        set path [dict get $slews $edge path]
        set arc [dict get $slews $edge arc]
        puts [format "inv_1 output %s: path deck %.4f ns, arc deck %.4f ns, %+.2f%%" $edge $path $arc [expr {($path - $arc) / $arc * 100}]]
        if {abs($path - $arc) > max(0.02 * $arc, 0.001)} {
            lappend problems [format "output %s: path deck %.4f ns, arc deck %.4f ns" $edge $path $arc]
        }
    }
    set rise [dict get $slews rise arc]
    set fall [dict get $slews fall arc]
    if {abs($rise - $fall) <= max(0.02 * min($rise, $fall), 0.001)} {
        lappend problems [format "the edges are within the allowance of each other (%.4f and %.4f ns)" $rise $fall]
    }
    set problems
} -result {}

test flow-chain {every kind of the chain is timed or named with its row, within 10% on both edges at both corners} -body {
    set problems {}
    set kinds [lsort -unique [lmap entry [dict get [aged_sense::verilog::read_design $cases/chain.v] instances] {lindex $entry 1}]]
    foreach corner $corners {
        set report [aged_sense::read_dict build/checks/$corner/paths.tcl "path report of $corner"]
        foreach edge {rise fall} {
            set entry [dict get $report edges $edge]
            set timed [lmap stage [dict get $entry stages] {dict get $stage cell}]
            if {[lsort [concat $timed [dict keys [dict get $report missing]]]] ne $kinds} {
                lappend problems "$corner $edge: the chain holds [lsort $timed]"
            }
            if {[dict get $entry ratio] > 1.0} {
                lappend problems "$corner $edge: [format %+.2f%% [expr {[dict get $entry error] * 100}]]"
            }
        }
    }
    set problems
} -result {}

cleanupTests
