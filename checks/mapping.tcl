# Mapping bench: one mapping with the cells every judged corner writes whole, timed at each corner
#
#   tclsh checks/mapping.tcl DESIGN CORNER ?CORNER ...?

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}

namespace eval ::aged_sense::mapping {}
if {![namespace exists ::aged_sense::verilog]} {
    source [file join [file dirname [file normalize [info script]]] verilog.tcl]
}
if {![namespace exists ::aged_sense::paths]} {
    source [file join [file dirname [file normalize [info script]]] paths.tcl]
}

proc ::aged_sense::mapping::library_path {corner} {
    return [::aged_sense::build_path lib $corner aged_sense_$corner.lib]
}

# The cells of a library, each with its pins (name to direction) and its arcs {related_pin timing_type}

proc ::aged_sense::mapping::library_cells {library} {
    set text [::aged_sense::read_text $library library]
    set cells [dict create]
    foreach {whole name} [regexp -all -inline {\n\s*cell \("([^"]+)"\)} $text] {
        set body [::aged_sense::kit::cell_group $text $name $library]
        set pins [dict create]
        set arcs {}
        foreach pin [::aged_sense::kit::groups $body pin] {
            set pinBody [dict get $pin body]
            dict set pins [lindex [dict get $pin args] 0] [::aged_sense::kit::attribute $pinBody direction]
            foreach timing [::aged_sense::kit::groups $pinBody timing] {
                set timingBody [dict get $timing body]
                lappend arcs [list [::aged_sense::kit::attribute $timingBody related_pin] \
                    [::aged_sense::kit::attribute $timingBody timing_type combinational]]
            }
        }
        dict set cells $name [dict create pins $pins arcs [lsort -unique $arcs]]
    }
    if {[dict size $cells] == 0} {
        error "$library holds no cell"
    }
    return $cells
}

# Cells that some judged corner does not write whole: missing from its library, or with an arc
# that its exclusion list leaves out

proc ::aged_sense::mapping::dont_use {cells corners} {
    set result {}
    foreach corner $corners {
        set written [library_cells [library_path $corner]]
        set excluded [::aged_sense::read_dict [::aged_sense::build_path checks $corner excluded.tcl] \
            "exclusion list of corner $corner"]
        foreach cell $cells {
            if {![dict exists $written $cell] || [dict exists $excluded $cell]} {
                lappend result $cell
            }
        }
    }
    return [lsort -unique $result]
}

# Inputs of an instance that no timing group of its cell names as related pin; cells: the
# library's cells as library_cells reads them, holding the instance's cell

proc ::aged_sense::mapping::inputs_without_arcs {entry cells library} {
    lassign $entry instance cell pins
    set related [lsort -unique [lmap arc [dict get $cells $cell arcs] {lindex $arc 0}]]
    set problems {}
    dict for {pin net} $pins {
        if {[dict exists $cells $cell pins $pin] && [dict get $cells $cell pins $pin] eq "input" && $pin ni $related} {
            lappend problems "instance $instance ($cell): input $pin has no arc in $library"
        }
    }
    return $problems
}

# An instance whose cell the library lacks, or whose cell lacks an arc of its arc record there,
# cannot be timed at that corner

proc ::aged_sense::mapping::missing_arcs {instances library} {
    set cells [library_cells $library]
    set problems {}
    foreach entry $instances {
        lassign $entry instance cell pins
        if {![dict exists $cells $cell]} {
            lappend problems "instance $instance: $library has no cell $cell"
            continue
        }
        set written [dict get $cells $cell arcs]
        foreach arc [dict get [::aged_sense::arc_record $cell] arcs] {
            if {[list [dict get $arc pin] [dict get $arc type]] ni $written} {
                lappend problems "instance $instance ($cell): $library has no [dict get $arc type] arc from [dict get $arc pin]"
            }
        }
        lappend problems {*}[inputs_without_arcs $entry $cells $library]
    }
    return $problems
}

# Map a design with one library, leaving out the named cells; returns the mapped netlist's path

proc ::aged_sense::mapping::map {design library dontUse folder} {
    if {![file readable $design]} {
        error "design not found: $design"
    }
    if {![file readable $library]} {
        error "library not found: $library"
    }
    file mkdir $folder
    set top [file rootname [file tail $design]]
    set mapped [file join $folder $top.mapped.v]
    set library [file normalize $library]
    set abc "abc -liberty $library"
    foreach cell $dontUse {
        append abc " -dont_use $cell"
    }

    # abc hangs where TERM is unset or dumb and TMPDIR is long, so both are set for the run
    set script [list "read_verilog [file normalize $design]" "synth -top $top" $abc "opt_clean" \
        "stat -liberty $library" "write_verilog -noattr $mapped"]
    if {[catch {exec env TERM=xterm TMPDIR=/tmp yosys -q -p [join $script "; "] -l [file join $folder yosys.log] 2>@1} output]} {
        error "yosys failed on $design with $library: $output"
    }
    set instances [::aged_sense::verilog::instances [::aged_sense::read_text $mapped "mapped netlist"]]
    if {[llength $instances] == 0} {
        error "the mapped netlist of $design holds no cell"
    }
    set known [dict keys [library_cells $library]]
    set unmapped [lsort -unique [lmap entry $instances {
        if {[lindex $entry 1] in $known && [lindex $entry 1] ni $dontUse} continue
        lindex $entry 1
    }]]
    if {[llength $unmapped] > 0} {
        error "cells of $design not mapped to the usable cells of $library: $unmapped"
    }
    return $mapped
}

# The worst path of a mapped netlist with one library, in ns

proc ::aged_sense::mapping::worst_path {mapped top library folder} {
    set sta [file join $folder sta.tcl]
    set channel [open $sta w]
    puts $channel [join [list "read_liberty [file normalize $library]" "read_verilog [file normalize $mapped]" "link_design $top" \
        "create_clock -name virtual -period 10" \
        "set_input_delay 0 -clock virtual \[all_inputs\]" "set_output_delay 0 -clock virtual \[all_outputs\]" \
        "set_input_transition 0.1 \[all_inputs\]" "set_load 0.01 \[all_outputs\]" \
        "report_checks -path_delay max -digits 4"] \n]
    close $channel
    set status [catch {exec sta -no_splash -no_init -exit $sta 2>@1} report]
    set channel [open [file join $folder sta.log] w]
    puts $channel $report
    close $channel
    if {$status || [regexp -line {^(Error|Warning)} $report]} {
        error "OpenSTA did not time $mapped cleanly with $library: $report"
    }
    if {![regexp {(-?[0-9.]+)\s+data arrival time} $report -> arrival] || $arrival <= 0} {
        error "OpenSTA reported no worst path of $mapped with $library: $report"
    }
    return $arrival
}

# Map a design once with the fresh library, leaving out every cell that some corner does not
# write whole, and time that one netlist at every corner, by OpenSTA and on its worst true path
# also from transistors

proc ::aged_sense::mapping::run {design corners cells folder} {
    if {[llength $corners] == 0} {
        error "mapping needs at least one corner"
    }
    ::aged_sense::use_corners $corners
    set dontUse [dont_use $cells $corners]
    set mapped [map $design [library_path [lindex $corners 0]] $dontUse $folder]
    set instances [::aged_sense::verilog::instances [::aged_sense::read_text $mapped "mapped netlist"]]
    set top [file rootname [file tail $design]]
    set result [dict create dont_use $dontUse instances [llength $instances] \
        kinds [lsort -unique [lmap entry $instances {lindex $entry 1}]]]
    foreach corner $corners {
        set library [library_path $corner]
        set problems [missing_arcs $instances $library]
        if {[llength $problems] > 0} {
            error "the mapped netlist of $design cannot be timed at corner $corner:\n  [join $problems "\n  "]"
        }
        set cornerFolder [file join $folder $corner]
        file mkdir $cornerFolder
        dict set result arrival $corner [worst_path $mapped $top $library $cornerFolder]
    }
    dict set result paths [::aged_sense::run_cells "path bench on $design" $corners \
        [list apply {{mapped folder corner} {::aged_sense::paths::mapped $mapped $corner [file join $folder $corner paths]}} $mapped $folder]]
    return $result
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    source [file join $root flows cells.tcl]
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh checks/mapping.tcl DESIGN CORNER ?CORNER ...?"
        exit 2
    }
    set design [lindex $argv 0]
    set corners [lrange $argv 1 end]
    set cells [corner_cells [lindex $corners 0]]
    aged_sense::kit::use_corner [lindex $corners 0]
    set fresh [aged_sense::kit::get corner]
    set name [file rootname [file tail $design]]
    aged_sense::deck::configure [aged_sense::default_jobs]
    if {[catch {aged_sense::mapping::run $design $corners $cells [aged_sense::build_path checks mapping $fresh $name]} result]} {
        puts "mapping failed: $result"
        exit 1
    }
    aged_sense::write_dict [aged_sense::build_path checks mapping $fresh $name.tcl] \
        "mapping of $design at [join $corners " "], written by checks/mapping.tcl" $result
    puts "mapped $name with [dict get $result instances] cells of [join [dict get $result kinds] " "]"
    set misses 0
    dict for {corner arrival} [dict get $result arrival] {
        puts "  $corner: worst path arrives at $arrival ns"
        set entry [dict get $result paths $corner]
        aged_sense::paths::print $corner [dict merge {missing {}} $entry]
        if {[dict get [aged_sense::worst_entry [dict values [dict get $entry edges]]] ratio] > 1.0} {
            incr misses
        }
    }
    if {$misses > 0} {
        puts "mapping: the worst true path of $name misses 10% at $misses corners"
        exit 1
    }
}
