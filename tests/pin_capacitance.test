# OpenSTA's count of ebufn_2's own Z capacitance on a one-stage path

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks paths.tcl]
set corners {tt tt_bti_10y}
set design $cases/ebufn_one_stage.v

# The lightest load index of the A to Z tables, and the Z capacitance, from a corner's library
proc ebufn_figures {corner} {
    set text [read_text [aged_sense::mapping::library_path $corner]]
    set start [string first {cell ("sky130_fd_sc_hd__ebufn_2")} $text]
    set body [string range $text $start [string first "cell (" $text $start+10]]
    regexp {related_pin : "A"[^\}]*?index_2 \("([0-9.eE+-]+)[,"]} $body -> lightest
    regexp {pin \("Z"\) \{[^\}]*?\mcapacitance : ([0-9.eE+-]+) ;} $body -> capacitance
    return [list $lightest $capacitance]
}

test figures-read {the lightest index and the Z capacitance are read at both corners} -body {
    lmap corner $corners {
        lassign [ebufn_figures $corner] lightest capacitance
        list [expr {$lightest > 0.003 && $lightest < 0.004}] [expr {$capacitance > 0.003 && $capacitance < 0.004}]
    }
} -result {{1 1} {1 1}}

# The tables agree with ngspice at their index, where the capacitor is the index; OpenSTA adds
# the Z capacitance to the net and reads them at the index plus 3.17 fF
test ebufn-one-stage {the one-stage ebufn_2 path at the lightest index load agrees within 10% on both edges at both corners} -body {
    aged_sense::deck::configure 2
    set results [aged_sense::run_cells "one-stage path" $corners [list apply {{design corner} {
        aged_sense::paths::chain $corner $design [dict create slew [dict get $aged_sense::paths::stimulus slew] load [lindex [ebufn_figures $corner] 0]]
    }} $design]]
    lmap corner $corners {
        aged_sense::paths::print $corner [dict get $results $corner]
        lmap edge {rise fall} {expr {[dict get $results $corner edges $edge ratio] <= 1.0}}
    }
} -result {{1 1} {1 1}}

test ebufn-one-stage-counted {with the capacitor raised by the Z capacitance, ngspice agrees with OpenSTA's one-stage delay within 10%} -body {
    aged_sense::deck::configure 2
    set results [aged_sense::run_cells "one-stage path, capacitance counted" $corners [list apply {{design corner} {
        lassign [ebufn_figures $corner] lightest capacitance
        set stimulus [dict create slew [dict get $aged_sense::paths::stimulus slew] load $lightest]
        set counted [dict replace $stimulus load [expr {$lightest + $capacitance}]]
        set folder [file join $::root build tests pin-capacitance $corner]
        file mkdir $folder
        set netlist [aged_sense::paths::read_design $design]
        set entries {}
        foreach edge {rise fall} {
            set path [aged_sense::paths::read_path [aged_sense::paths::sta [aged_sense::mapping::library_path $corner] $design \
                ebufn_one_stage $stimulus {} "report_checks -${edge}_from \[get_ports in\] -to \[get_ports out\]" $folder $edge]]
            set run [aged_sense::deck::prepare [file join $folder $edge] [aged_sense::paths::deck $netlist $path $counted {} $corner counted]]
            aged_sense::deck::submit [list $run]
            lappend entries [aged_sense::paths::judge [dict get $path arrival] [dict get [aged_sense::paths::read_run $run 1] delay]]
        }
        return $entries
    }} $design]]
    lmap corner $corners {
        lmap entry [dict get $results $corner] {
            puts [format "%s: OpenSTA %.4f ns, ngspice at the index plus the Z capacitance %.4f ns, %+.2f%%" $corner \
                [dict get $entry sta] [dict get $entry simulated] [expr {[dict get $entry error] * 100}]]
            expr {[dict get $entry ratio] <= 1.0}
        }
    }
} -result {{1 1} {1 1}}

cleanupTests
