# Nets of the path bench with several receivers or a three-state bus, before the final write
#
#   tclsh checks/nets.tcl CORNER ?JOBS?

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}
if {![namespace exists ::aged_sense::paths]} {
    source [file join [file dirname [file normalize [info script]]] paths.tcl]
}
if {![namespace exists ::aged_sense::onestage]} {
    source [file join [file dirname [file normalize [info script]]] onestage.tcl]
}

namespace eval ::aged_sense::nets {
    # Input slews in ns; the net's port carries no load of its own
    variable slews {0.1 1.0}
}

# The rows of the selected kit, or none for a kit without a file of them

proc ::aged_sense::nets::rows_file {} {
    set name [::aged_sense::kit::get nets]
    if {$name eq ""} {
        return ""
    }
    return [file join $::aged_sense::paths::cases $name]
}

proc ::aged_sense::nets::read_rows {file} {
    set text [::aged_sense::read_text $file "nets of the path bench"]
    set body [join [lmap line [split $text \n] {expr {[string index [string trimleft $line] 0] eq "#" ? "" : $line}}] \n]
    if {[catch {dict size $body}]} {
        error "$file: the rows are not a list of names and rows"
    }
    dict for {name row} $body {
        if {[catch {dict keys $row} keys] || [lsort $keys] ne {driver judges receivers}} {
            error "$file: row $name needs judges, driver and receivers, and nothing else"
        }
        if {[llength [dict get $row driver]] != 3 || [catch {dict size [lindex [dict get $row driver] 2]}]} {
            error "$file: row $name: the driver is a cell, an input and the levels of its other inputs"
        }
        if {[llength [dict get $row receivers]] == 0} {
            error "$file: row $name has no receivers"
        }
        foreach receiver [dict get $row receivers] {
            lassign $receiver cell pin levels count load
            if {[llength $receiver] != 5 || [catch {dict size $levels}] || ![string is integer -strict $count] || $count < 1} {
                error "$file: row $name: a receiver is a cell, its pin on the net, the levels of its other inputs, a count of at least 1 and the cell on its output or {}, not '$receiver'"
            }
        }
    }
    return $body
}

# The cells a row instantiates, the judged one first

proc ::aged_sense::nets::cells {row} {
    set cells [list [dict get $row judges] [lindex [dict get $row driver] 0]]
    foreach receiver [dict get $row receivers] {
        lappend cells [lindex $receiver 0]
        if {[lindex $receiver 4] ne ""} {
            lappend cells [lindex $receiver 4]
        }
    }
    set unique {}
    foreach cell $cells {
        if {$cell ni $unique} {
            lappend unique $cell
        }
    }
    return $unique
}

# The pins of an instance: the given nets, the given levels as constants, and every other input
# refused, since a floating gate has no level

proc ::aged_sense::nets::pins {cell nets levels row} {
    set record [::aged_sense::cell_record $cell]
    set pins $nets
    dict for {pin level} $levels {
        if {$pin ni [dict get $record inputs] || $level ni {0 1}} {
            error "row $row: $cell has no input $pin to hold at '$level'"
        }
        dict set pins $pin [expr {$level ? "1'b1" : "1'b0"}]
    }
    foreach pin [dict get $record inputs] {
        if {![dict exists $pins $pin]} {
            error "row $row: input $pin of $cell has no net and no level"
        }
    }
    return $pins
}

proc ::aged_sense::nets::output {cell} {
    return [lindex [dict get [::aged_sense::cell_record $cell] outputs] 0]
}

# The design of a row: the driver from the input port into the net, which is the output port,
# and every receiver on the net with its load

proc ::aged_sense::nets::design {name row} {
    lassign [dict get $row driver] cell pin levels
    set instances [list [list driver $cell [pins $cell [dict create $pin in [output $cell] net] $levels $name]]]
    set count 0
    foreach receiver [dict get $row receivers] {
        lassign $receiver cell pin levels copies load
        for {set copy 0} {$copy < $copies} {incr copy} {
            set instance r[incr count]
            set nets [dict create $pin net]
            if {[output $cell] ne $pin} {
                dict set nets [output $cell] ${instance}_out
            }
            lappend instances [list $instance $cell [pins $cell $nets $levels $name]]
            if {[output $cell] ne $pin && $load ne ""} {
                set input [lindex [dict get [::aged_sense::cell_record $load] inputs] 0]
                lappend instances [list l$count $load [pins $load [dict create $input ${instance}_out [output $load] l${count}_out] {} $name]]
            }
        }
    }
    return [dict create top $name inputs in outputs net instances $instances]
}

# Both edges of a row at every slew inside the pool, from the given library

proc ::aged_sense::nets::time_row {name row corner library folder} {
    variable slews
    set design [design $name $row]

    # Only the driver is on the path; a receiver's pin needs its capacitance, not an arc
    set problems [::aged_sense::paths::unarced_inputs [dict replace $design instances [lrange [dict get $design instances] 0 0]] $library]
    if {[llength $problems] > 0} {
        error "row $name cannot be timed at corner $corner:\n  [join $problems "\n  "]"
    }
    file mkdir $folder
    set netlist [::aged_sense::verilog::write_design $design [file join $folder $name.v] \
        "row $name of the path bench's nets at corner $corner, written by checks/nets.tcl"]
    set result [dict create]
    foreach slew $slews {
        set stimulus [dict create slew $slew load 0]
        dict set result $slew [::aged_sense::paths::time_path $design $netlist $library $corner $stimulus in net {} {} \
            [file join $folder slew_$slew]]
    }
    return $result
}

# The entry of a timed row furthest past 10%, with its slew and input edge

proc ::aged_sense::nets::verdict {result} {
    set entries {}
    dict for {slew edges} $result {
        dict for {edge entry} $edges {
            lappend entries [dict merge $entry [dict create slew $slew input_edge $edge]]
        }
    }
    set worst [::aged_sense::worst_entry $entries]
    return [dict merge $worst [dict create miss [expr {[dict get $worst ratio] > 1.0}]]]
}

# Every arc of the judged cell, left out with the row's worst figure

proc ::aged_sense::nets::exclusions {name cell corner verdict} {
    set error [format "%+.1f%% in row %s on the %s input edge at %s ns, OpenSTA %.4f ns, ngspice %.4f ns, at corner %s" \
        [expr {[dict get $verdict error] * 100}] $name [dict get $verdict input_edge] [dict get $verdict slew] \
        [dict get $verdict sta] [dict get $verdict simulated] $corner]
    return [::aged_sense::onestage::whole_cell $cell $error nets]
}

# Rows on a library: each timed, or named with the cells the library does not write

proc ::aged_sense::nets::time_rows {rows corner library} {
    set written [dict keys [::aged_sense::mapping::library_cells $library]]
    set timed [dict create]
    set absent [dict create]
    dict for {name row} $rows {
        set missing [lmap cell [cells $row] {expr {$cell in $written ? [continue] : $cell}}]
        if {[llength $missing] > 0} {
            dict set absent $name $missing
        } else {
            dict set timed $name $row
        }
    }
    set results [::aged_sense::run_cells "nets of the path bench at corner $corner" [dict keys $timed] [list apply {{rows corner library name} {
        ::aged_sense::nets::time_row $name [dict get $rows $name] $corner $library [::aged_sense::build_path checks $corner nets $name]
    }} $timed $corner $library]]
    return [dict create timed $results absent $absent]
}

# The rows before the final write, on the library of the measured cells that the one-stage cases
# wrote; the judged cell of a row that misses is left out whole

proc ::aged_sense::nets::run {names corner jobs} {
    ::aged_sense::use_corner $corner $names
    ::aged_sense::deck::configure $jobs
    set excludedFile [::aged_sense::build_path checks $corner excluded.tcl]
    set excluded [::aged_sense::read_dict $excludedFile "exclusion list of corner $corner (run the held-out bench first)"]
    set file [rows_file]
    set rows [expr {$file eq "" ? {} : [read_rows $file]}]
    set report [time_rows $rows $corner [::aged_sense::onestage::measured_library $corner]]
    dict for {name result} [dict get $report timed] {
        set worst [verdict $result]
        if {[dict get $worst miss]} {
            set cell [dict get $rows $name judges]
            foreach entry [exclusions $name $cell $corner $worst] {
                if {![dict exists $excluded $cell] || $entry ni [dict get $excluded $cell]} {
                    dict lappend excluded $cell $entry
                }
            }
        }
    }
    ::aged_sense::write_dict [::aged_sense::build_path checks $corner nets.tcl] \
        "nets of the path bench at corner $corner before the final write, written by checks/nets.tcl" $report
    ::aged_sense::write_dict $excludedFile \
        "arcs left out at corner $corner for a held-out, grid, playback, one-stage or nets miss, written by checks/heldout.tcl, checks/playback.tcl, checks/onestage.tcl and checks/nets.tcl" $excluded
    return $report
}

proc ::aged_sense::nets::print {corner report} {
    if {[rows_file] eq ""} {
        puts "$corner: kit [::aged_sense::kit::name] has no nets for the path bench"
    }
    dict for {name cells} [dict get $report absent] {
        puts "$corner: nets row $name is not timed, since the library does not write [join $cells ", "]"
    }
    dict for {name result} [dict get $report timed] {
        set worst [verdict $result]
        dict for {slew edges} $result {
            dict for {edge entry} $edges {
                puts [format "%s: nets row %s at %s ns, input %s, OpenSTA %.4f ns, ngspice %.4f ns, %+.2f%%%s" $corner $name $slew \
                    $edge [dict get $entry sta] [dict get $entry simulated] [expr {[dict get $entry error] * 100}] \
                    [expr {[dict get $worst miss] && $slew eq [dict get $worst slew] && $edge eq [dict get $worst input_edge] ? ", its cell left out" : ""}]]
            }
        }
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    source [file join $root flows cells.tcl]
    lassign [aged_sense::corner_arguments checks/nets.tcl $argv] corner jobs
    aged_sense::nets::print $corner [aged_sense::nets::run [built_cells $corner] $corner $jobs]
}
