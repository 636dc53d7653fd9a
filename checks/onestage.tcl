# One-stage cases of the path bench: each cell alone at its lightest index load, before the final write
#
#   tclsh checks/onestage.tcl CORNER ?JOBS?

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}
if {![namespace exists ::aged_sense::paths]} {
    source [file join [file dirname [file normalize [info script]]] paths.tcl]
}

namespace eval ::aged_sense::onestage {}

# The chain's stage of a cell kind on its own, between an input port and an output port, with
# the chain's constants on its side inputs

proc ::aged_sense::onestage::design {cell} {
    set chain [::aged_sense::verilog::read_design [::aged_sense::paths::chain_file]]
    set entry [lsearch -inline -index 1 -exact [dict get $chain instances] $cell]
    if {$entry eq ""} {
        error "the chain [file tail [::aged_sense::paths::chain_file]] holds no stage of $cell"
    }
    set pins [dict map {pin net} [lindex $entry 2] {
        if {[::aged_sense::verilog::constant $net]} {
            set net
        } elseif {[::aged_sense::paths::direction $cell $pin] eq "output"} {
            set net out
        } else {
            set net in
        }
    }]
    return [dict create top onestage inputs in outputs out instances [list [list u1 $cell $pins]]]
}

# Both edges of one cell's case inside the pool, OpenSTA on the given library and ngspice on
# the corner's netlist

proc ::aged_sense::onestage::case {cell corner library folder} {
    set design [design $cell]
    set problems [::aged_sense::paths::unarced_inputs $design $library]
    if {[llength $problems] > 0} {
        error "the one-stage case of $cell cannot be timed at corner $corner:\n  [join $problems "\n  "]"
    }
    set load [lindex [::aged_sense::grid::kit_axes $cell] 1 0]
    set stimulus [dict create slew [dict get $::aged_sense::paths::stimulus slew] load $load]
    file mkdir $folder
    set netlist [::aged_sense::verilog::write_design $design [file join $folder onestage.v] \
        "one-stage case of $cell at corner $corner, written by checks/onestage.tcl"]
    set edges [::aged_sense::paths::time_path $design $netlist $library $corner $stimulus in out {} {} $folder]
    return [dict create load $load edges $edges]
}

# The worse edge of a case, and whether it leaves its cell out

proc ::aged_sense::onestage::verdict {result} {
    set worst [::aged_sense::worst_entry [dict values [dict get $result edges]]]
    dict for {edge entry} [dict get $result edges] {
        if {$entry eq $worst} {
            dict set worst input_edge $edge
        }
    }
    return [dict merge $worst [dict create miss [expr {[dict get $worst ratio] > 1.0}]]]
}

# Exclusion entries that leave a cell out whole for its one-stage miss: every arc, with the error

proc ::aged_sense::onestage::exclusions {cell corner result} {
    set worst [verdict $result]
    set error [format "%+.1f%% on the %s input edge at %s pF, OpenSTA %.4f ns, ngspice %.4f ns, at corner %s" \
        [expr {[dict get $worst error] * 100}] [dict get $worst input_edge] [dict get $result load] \
        [dict get $worst sta] [dict get $worst simulated] $corner]
    return [whole_cell $cell $error onestage]
}

# Exclusion entries that name every arc of a cell once, with an error and the bench's name

proc ::aged_sense::onestage::whole_cell {cell error source} {
    set entries {}
    foreach arc [dict get [::aged_sense::arc_record $cell] arcs] {
        set entry [list [dict get $arc pin] [dict get $arc output] [dict get $arc type] path $error $source]
        if {$entry ni $entries} {
            lappend entries $entry
        }
    }
    return $entries
}

# The library of the measured cells that the cases read, before the final write

proc ::aged_sense::onestage::measured_library {corner} {
    return [::aged_sense::build_path checks $corner onestage measured.lib]
}

# The cases of every cell that the benches before have not left out, on a library of the
# measured cells; adds each miss to the corner's exclusion list, which stays as it was when a
# case cannot be timed

proc ::aged_sense::onestage::run {names corner jobs} {
    ::aged_sense::use_corner $corner $names
    ::aged_sense::deck::configure $jobs
    set excludedFile [::aged_sense::build_path checks $corner excluded.tcl]
    set excluded [::aged_sense::read_dict $excludedFile "exclusion list of corner $corner (run the held-out bench first)"]
    set library [::aged_sense::write_liberty -corner $corner -out [measured_library $corner] -cells $names -measured]
    set written [dict keys [::aged_sense::mapping::library_cells $library]]

    # A cell that holds state has no stage in the chain; its register path is not built yet
    set cells [lmap name $names {if {$name ni $written || [::aged_sense::holds_state $name]} continue; set name}]
    set report [::aged_sense::run_cells "one-stage cases at corner $corner" $cells [list apply {{corner library name} {
        ::aged_sense::onestage::case $name $corner $library [::aged_sense::build_path runs $corner $name onestage]
    }} $corner $library]]
    dict for {name result} $report {
        if {[dict get [verdict $result] miss]} {
            dict lappend excluded $name {*}[exclusions $name $corner $result]
        }
    }
    ::aged_sense::write_dict [::aged_sense::build_path checks $corner onestage.tcl] \
        "one-stage cases at corner $corner, written by checks/onestage.tcl" $report
    ::aged_sense::write_dict $excludedFile \
        "arcs left out at corner $corner for a held-out, grid, playback or one-stage miss, written by checks/heldout.tcl, checks/playback.tcl and checks/onestage.tcl" $excluded
    return $report
}

proc ::aged_sense::onestage::print {corner report} {
    dict for {name result} $report {
        set worst [verdict $result]
        dict for {edge entry} [dict get $result edges] {
            puts [format "%s one-stage %s at %s pF: input %s, OpenSTA %.4f ns, ngspice %.4f ns, %+.2f%%%s" $corner $name \
                [dict get $result load] $edge [dict get $entry sta] [dict get $entry simulated] [expr {[dict get $entry error] * 100}] \
                [expr {[dict get $worst miss] && $edge eq [dict get $worst input_edge] ? ", left out" : ""}]]
        }
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    source [file join $root flows cells.tcl]
    lassign [aged_sense::corner_arguments checks/onestage.tcl $argv] corner jobs
    set cells [built_cells $corner]
    aged_sense::onestage::print $corner [aged_sense::onestage::run $cells $corner $jobs]
}
