# The view library against the released one: equal tables, index_2 apart by the written capacitance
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

# Problems of one table pair: equal index_1 and values, and the released index_2 the view's plus
# the written capacitance of the table's edge

proc ::aged_sense::view::table_problems {where released view capacitance} {
    variable tolerance
    set problems {}
    foreach name {index_1 values} {
        if {[numbers $released $name] ne [numbers $view $name]} {
            lappend problems "$where: $name differs"
        }
    }
    set releasedLoads [numbers $released index_2]
    set viewLoads [numbers $view index_2]
    if {[llength $releasedLoads] != [llength $viewLoads]} {
        return [concat $problems [list "$where: index_2 holds [llength $releasedLoads] points released and [llength $viewLoads] in the view"]]
    }
    foreach a $releasedLoads b $viewLoads {
        if {abs($a - $b - $capacitance) > $tolerance} {
            lappend problems [format "%s: index_2 %.8g pF released and %.8g pF in the view are apart by %.8g pF, not the written %.7f pF" \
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

# Problems of one cell of the view against the released cell

proc ::aged_sense::view::cell_problems {cell released view} {
    variable tables
    set problems {}
    foreach kind {internal_power leakage_power} {
        foreach pin [concat [list [dict create body $view]] [::aged_sense::kit::groups $view pin]] {
            if {[llength [::aged_sense::kit::groups [dict get $pin body] $kind]] > 0} {
                lappend problems "$cell: the view holds $kind groups"
            }
        }
    }
    set releasedPins [pin_groups $released]
    set viewPins [pin_groups $view]
    if {[lsort [dict keys $releasedPins]] ne [lsort [dict keys $viewPins]]} {
        return [concat $problems [list "$cell: pins [lsort [dict keys $viewPins]] in the view, [lsort [dict keys $releasedPins]] released"]]
    }
    dict for {pin releasedBody} $releasedPins {
        set viewBody [dict get $viewPins $pin]
        foreach name {direction capacitance rise_capacitance fall_capacitance function three_state max_capacitance} {
            if {[::aged_sense::kit::attribute $releasedBody $name] ne [::aged_sense::kit::attribute $viewBody $name]} {
                lappend problems "$cell $pin: $name differs"
            }
        }
        set releasedTimings [::aged_sense::kit::groups $releasedBody timing]
        set viewTimings [::aged_sense::kit::groups $viewBody timing]
        if {[llength $releasedTimings] != [llength $viewTimings]} {
            lappend problems "$cell $pin: [llength $releasedTimings] timing groups released, [llength $viewTimings] in the view"
            continue
        }
        set own [dict create]
        foreach edge {rise fall} {
            set value [::aged_sense::kit::attribute $releasedBody ${edge}_capacitance 0]
            if {![string is double -strict $value]} {
                error "$cell $pin: ${edge}_capacitance is not a number: '$value'"
            }
            dict set own $edge $value
        }
        foreach releasedTiming $releasedTimings viewTiming $viewTimings {
            set releasedBody [dict get $releasedTiming body]
            set viewBody [dict get $viewTiming body]
            set label {}
            foreach name {related_pin timing_type timing_sense when} {
                set value [::aged_sense::kit::attribute $releasedBody $name]
                if {$value ne [::aged_sense::kit::attribute $viewBody $name]} {
                    lappend problems "$cell $pin: timing groups differ in $name"
                }
                if {$value ne ""} {
                    lappend label $value
                }
            }
            foreach {table edge} $tables {
                set releasedTables [::aged_sense::kit::groups $releasedBody $table]
                set viewTables [::aged_sense::kit::groups $viewBody $table]
                if {[llength $releasedTables] != [llength $viewTables]} {
                    lappend problems "$cell $pin [join $label " "]: [llength $releasedTables] $table groups released, [llength $viewTables] in the view"
                    continue
                }
                foreach a $releasedTables b $viewTables {
                    set where "$cell $pin [join $label " "] $table"
                    lappend problems {*}[table_problems $where [dict get $a body] [dict get $b body] [dict get $own $edge]]
                    set releasedWaveforms [::aged_sense::kit::groups [dict get $a body] ecsm_waveform]
                    set viewWaveforms [::aged_sense::kit::groups [dict get $b body] ecsm_waveform]
                    if {[llength $releasedWaveforms] != [llength $viewWaveforms]} {
                        lappend problems "$where: [llength $releasedWaveforms] ecsm_waveform groups released, [llength $viewWaveforms] in the view"
                        continue
                    }
                    foreach c $releasedWaveforms d $viewWaveforms {
                        lappend problems {*}[table_problems "$where ecsm_waveform" [dict get $c body] [dict get $d body] [dict get $own $edge]]
                    }
                }
            }
        }
    }
    return $problems
}

# Problems of a view against its released library: every released cell with a three-state
# output is in the view, and no other

proc ::aged_sense::view::problems {releasedFile viewFile} {
    if {[catch {
        set releasedText [library_text $releasedFile "released library"]
        set viewText [library_text $viewFile "view library"]
    } message]} {
        return [list $message]
    }
    set problems {}
    set expected {}
    foreach cell [cell_names $releasedText] {
        set body [::aged_sense::kit::cell_group $releasedText $cell $releasedFile]
        foreach pin [::aged_sense::kit::groups $body pin] {
            if {[::aged_sense::kit::attribute [dict get $pin body] three_state] ne ""} {
                lappend expected $cell
                break
            }
        }
    }
    set cells [cell_names $viewText]
    if {[lsort $cells] ne [lsort $expected]} {
        lappend problems "the view holds cells {$cells}, and the released cells with a three-state output are {$expected}"
    }
    if {[llength $cells] == 0} {
        lappend problems "the view holds no cell"
    }
    foreach cell $cells {
        if {$cell ni $expected} {
            continue
        }
        if {[catch {
            cell_problems $cell [::aged_sense::kit::cell_group $releasedText $cell $releasedFile] \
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
    set released [::aged_sense::build_path lib $corner aged_sense_$corner.lib]
    set view [aged_sense::view::path $corner]
    set problems [aged_sense::view::problems $released $view]
    foreach problem $problems {
        puts "view check: $problem"
    }
    if {[llength $problems] > 0} {
        exit 1
    }
    puts "view check: $view holds the tables of $released at the external index"
}
