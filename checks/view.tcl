# The view library against the library of the measured cells: equal tables, index_2 apart by the written capacitance
#
#   tclsh checks/view.tcl CORNER

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}

namespace eval ::aged_sense::view {
    # Indexes are written to eight significant digits, so sums of pF values agree to 1e-9 pF
    variable tolerance 2e-9
    variable tables {cell_rise rise cell_fall fall rise_transition rise fall_transition fall}
}

proc ::aged_sense::view::path {corner} {
    return [::aged_sense::build_path view $corner aged_sense_view_$corner.lib]
}

proc ::aged_sense::view::library_text {file what} {
    if {![file readable $file]} {
        error "$what not found: $file"
    }
    return [::aged_sense::read_text $file $what]
}

# Names of the cells of a library text, in order

proc ::aged_sense::view::cell_names {text} {
    return [lmap {match name} [regexp -all -inline {\ncell \("([^"]+)"\)} "\n[regsub -all -line {^\s+} $text {}]"] {set name}]
}

proc ::aged_sense::view::numbers {body name} {
    set found [::aged_sense::kit::complex $body $name]
    if {[llength $found] != 1} {
        error "[llength $found] $name statements, not one"
    }
    return [::aged_sense::kit::split_numbers [join [lindex $found 0] ", "]]
}

# Problems of one table pair: equal index_1 and values, and the measured index_2 the view's plus
# the written capacitance of the table's edge

proc ::aged_sense::view::table_problems {where measured view capacitance} {
    variable tolerance
    set problems {}
    foreach name {index_1 values} {
        if {[numbers $measured $name] ne [numbers $view $name]} {
            lappend problems "$where: $name differs"
        }
    }
    set measuredLoads [numbers $measured index_2]
    set viewLoads [numbers $view index_2]
    if {[llength $measuredLoads] != [llength $viewLoads]} {
        return [concat $problems [list "$where: index_2 holds [llength $measuredLoads] points measured and [llength $viewLoads] in the view"]]
    }
    foreach a $measuredLoads b $viewLoads {
        if {abs($a - $b - $capacitance) > $tolerance} {
            lappend problems [format "%s: index_2 %.8g pF measured and %.8g pF in the view are apart by %.8g pF, not the written %.7f pF" \
                $where $a $b [expr {$a - $b}] $capacitance]
            break
        }
    }
    return $problems
}

proc ::aged_sense::view::pin_groups {body} {
    set pins [dict create]
    foreach group [::aged_sense::kit::groups $body pin] {
        dict set pins [lindex [dict get $group args] 0] [dict get $group body]
    }
    return $pins
}

# Problems of one cell of the view against the measured cell

proc ::aged_sense::view::cell_problems {cell measured view} {
    variable tables
    set problems {}
    foreach kind {internal_power leakage_power} {
        foreach pin [concat [list [dict create body $view]] [::aged_sense::kit::groups $view pin]] {
            if {[llength [::aged_sense::kit::groups [dict get $pin body] $kind]] > 0} {
                lappend problems "$cell: the view holds $kind groups"
            }
        }
    }
    set measuredPins [pin_groups $measured]
    set viewPins [pin_groups $view]
    if {[lsort [dict keys $measuredPins]] ne [lsort [dict keys $viewPins]]} {
        return [concat $problems [list "$cell: pins [lsort [dict keys $viewPins]] in the view, [lsort [dict keys $measuredPins]] measured"]]
    }
    dict for {pin measuredBody} $measuredPins {
        set viewBody [dict get $viewPins $pin]
        foreach name {direction capacitance rise_capacitance fall_capacitance function three_state max_capacitance} {
            if {[::aged_sense::kit::attribute $measuredBody $name] ne [::aged_sense::kit::attribute $viewBody $name]} {
                lappend problems "$cell $pin: $name differs"
            }
        }
        set measuredTimings [::aged_sense::kit::groups $measuredBody timing]
        set viewTimings [::aged_sense::kit::groups $viewBody timing]
        if {[llength $measuredTimings] != [llength $viewTimings]} {
            lappend problems "$cell $pin: [llength $measuredTimings] timing groups measured, [llength $viewTimings] in the view"
            continue
        }
        set own [dict create]
        foreach edge {rise fall} {
            set value [::aged_sense::kit::attribute $measuredBody ${edge}_capacitance 0]
            if {![string is double -strict $value]} {
                error "$cell $pin: ${edge}_capacitance is not a number: '$value'"
            }
            dict set own $edge $value
        }
        foreach measuredTiming $measuredTimings viewTiming $viewTimings {
            set measuredBody [dict get $measuredTiming body]
            set viewBody [dict get $viewTiming body]
            set label {}
            foreach name {related_pin timing_type timing_sense when} {
                set value [::aged_sense::kit::attribute $measuredBody $name]
                if {$value ne [::aged_sense::kit::attribute $viewBody $name]} {
                    lappend problems "$cell $pin: timing groups differ in $name"
                }
                if {$value ne ""} {
                    lappend label $value
                }
            }
            foreach {table edge} $tables {
                set measuredTables [::aged_sense::kit::groups $measuredBody $table]
                set viewTables [::aged_sense::kit::groups $viewBody $table]
                if {[llength $measuredTables] != [llength $viewTables]} {
                    lappend problems "$cell $pin [join $label " "]: [llength $measuredTables] $table groups measured, [llength $viewTables] in the view"
                    continue
                }
                foreach a $measuredTables b $viewTables {
                    set where "$cell $pin [join $label " "] $table"
                    lappend problems {*}[table_problems $where [dict get $a body] [dict get $b body] [dict get $own $edge]]
                    set measuredWaveforms [::aged_sense::kit::groups [dict get $a body] ecsm_waveform]
                    set viewWaveforms [::aged_sense::kit::groups [dict get $b body] ecsm_waveform]
                    if {[llength $measuredWaveforms] != [llength $viewWaveforms]} {
                        lappend problems "$where: [llength $measuredWaveforms] ecsm_waveform groups measured, [llength $viewWaveforms] in the view"
                        continue
                    }
                    foreach c $measuredWaveforms d $viewWaveforms {
                        lappend problems {*}[table_problems "$where ecsm_waveform" [dict get $c body] [dict get $d body] [dict get $own $edge]]
                    }
                }
            }
        }
    }
    return $problems
}

# Problems of a view against its measured library: every measured cell with a three-state
# output is in the view, and no other

proc ::aged_sense::view::problems {measuredFile viewFile} {
    if {[catch {
        set measuredText [library_text $measuredFile "measured library"]
        set viewText [library_text $viewFile "view library"]
    } message]} {
        return [list $message]
    }
    set problems {}
    set expected {}
    foreach cell [cell_names $measuredText] {
        set body [::aged_sense::kit::cell_group $measuredText $cell $measuredFile]
        foreach pin [::aged_sense::kit::groups $body pin] {
            if {[::aged_sense::kit::attribute [dict get $pin body] three_state] ne ""} {
                lappend expected $cell
                break
            }
        }
    }
    set cells [cell_names $viewText]
    if {[lsort $cells] ne [lsort $expected]} {
        lappend problems "the view holds cells {$cells}, and the measured cells with a three-state output are {$expected}"
    }
    if {[llength $cells] == 0} {
        lappend problems "the view holds no cell"
    }
    foreach cell $cells {
        if {$cell ni $expected} {
            continue
        }
        if {[catch {
            cell_problems $cell [::aged_sense::kit::cell_group $measuredText $cell $measuredFile] \
                [::aged_sense::kit::cell_group $viewText $cell $viewFile]
        } found]} {
            lappend problems "$cell: $found"
        } else {
            lappend problems {*}$found
        }
    }
    return $problems
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh checks/view.tcl CORNER"
        exit 2
    }
    set corner [lindex $argv 0]
    set measured [::aged_sense::build_path checks $corner onestage measured.lib]
    set view [aged_sense::view::path $corner]
    set problems [aged_sense::view::problems $measured $view]
    foreach problem $problems {
        puts "view check: $problem"
    }
    if {[llength $problems] > 0} {
        exit 1
    }
    puts "view check: $view holds the tables of $measured at the external index"
}
