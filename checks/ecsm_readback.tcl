# ECSM read-back: the waveforms as written, against the held-out direct runs
#
#   tclsh checks/ecsm_readback.tcl CORNER LIBRARY

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}
if {![namespace exists ::aged_sense::heldout]} {
    source [file join [file dirname [file normalize [info script]]] heldout.tcl]
}

namespace eval ::aged_sense::readback {}

# The ecsm_waveform groups of one table of a parsed cell, as {slew load times ...}
#
# The table is found by its related pin, timing type, output edge and, for a state of
# several, the when of that state; a group without when serves an arc of one state.

proc ::aged_sense::readback::waveforms {body key} {
    lassign $key pin output side edge type
    set when [::aged_sense::switch::when [::aged_sense::readback::side_dict $side]]
    set candidates {}
    foreach group [::aged_sense::kit::groups $body pin] {
        if {[lindex [dict get $group args] 0] ne $output} {
            continue
        }
        foreach timing [::aged_sense::kit::groups [dict get $group body] timing] {
            set timingBody [dict get $timing body]
            if {[::aged_sense::kit::attribute $timingBody related_pin] ne $pin
                || [::aged_sense::kit::attribute $timingBody timing_type] ne $type} {
                continue
            }
            set groupWhen [::aged_sense::kit::attribute $timingBody when]
            foreach transition [::aged_sense::kit::groups $timingBody ${edge}_transition] {
                set found {}
                foreach waveform [::aged_sense::kit::groups [dict get $transition body] ecsm_waveform] {
                    set waveformBody [dict get $waveform body]
                    set slew [::aged_sense::kit::split_numbers [lindex [::aged_sense::kit::complex $waveformBody index_1] 0 0]]
                    set load [::aged_sense::kit::split_numbers [lindex [::aged_sense::kit::complex $waveformBody index_2] 0 0]]
                    set times [::aged_sense::kit::split_numbers [lindex [::aged_sense::kit::complex $waveformBody values] 0 0]]
                    lappend found [lindex $slew 0] [lindex $load 0] $times
                }
                if {[llength $found] > 0} {
                    lappend candidates $groupWhen $found
                }
            }
        }
    }
    foreach {groupWhen found} $candidates {
        if {$groupWhen eq $when} {
            return $found
        }
    }
    foreach {groupWhen found} $candidates {
        if {$groupWhen eq ""} {
            return $found
        }
    }
    return {}
}

# The written capacitance of an output pin for one edge in pF, which OpenSTA adds to the net and
# so to the index it looks up; 0 for an output that carries none

proc ::aged_sense::readback::written_capacitance {body output edge} {
    foreach group [::aged_sense::kit::groups $body pin] {
        if {[lindex [dict get $group args] 0] ne $output} {
            continue
        }
        set pinBody [dict get $group body]
        set value [::aged_sense::kit::attribute $pinBody ${edge}_capacitance]
        if {$value eq ""} {
            if {[::aged_sense::kit::attribute $pinBody three_state] ne ""} {
                error "the three-state output $output has no ${edge}_capacitance"
            }
            return 0.0
        }
        if {![string is double -strict $value]} {
            error "the ${edge}_capacitance of $output is not a number: '$value'"
        }
        return [expr {double($value)}]
    }
    error "no output pin $output"
}

proc ::aged_sense::readback::side_dict {text} {
    set side [dict create]
    foreach item [split $text ,] {
        if {$item ne ""} {
            lassign [split $item =] pin value
            dict set side $pin $value
        }
    }
    return $side
}

# Crossings interpolated from read-back waveforms on the grid they span

proc ::aged_sense::readback::interpolate {found slew load} {
    set grid [dict create]
    foreach {s c times} $found {
        dict set grid [list $s $c] $times
    }
    set slews [lsort -real -unique [lmap {s c times} $found {set s}]]
    set loads [lsort -real -unique [lmap {s c times} $found {set c}]]
    set levels [llength $::aged_sense::measure::ecsm_levels]
    set crossings {}
    for {set level 0} {$level < $levels} {incr level} {
        set rows {}
        foreach s $slews {
            set row {}
            foreach c $loads {
                if {![dict exists $grid [list $s $c]]} {
                    error "ecsm_waveform groups do not cover the grid: none at slew $s, load $c"
                }
                set times [dict get $grid [list $s $c]]
                if {[llength $times] != $levels} {
                    error "ecsm_waveform at slew $s, load $c has [llength $times] values, not $levels"
                }
                lappend row [lindex $times $level]
            }
            lappend rows $row
        }
        lappend crossings [::aged_sense::table::lookup $slews $loads $rows $slew $load]
    }
    return [dict create crossings $crossings]
}

# Problems of a written library against the held-out runs of its corner; with cells given, only
# those are compared, and each must be in the library

proc ::aged_sense::readback::problems {corner library {cells ""}} {
    if {![file readable $library]} {
        return [list "library not found: $library"]
    }
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set report [::aged_sense::read_dict [::aged_sense::build_path checks $corner heldout.tcl] "held-out report of corner $corner"]
    set excluded [::aged_sense::read_dict [::aged_sense::build_path checks $corner excluded.tcl] "exclusion list of corner $corner"]
    set problems {}
    set compared 0
    if {$cells ne ""} {
        foreach cell $cells {
            if {![dict exists $report $cell]} {
                lappend problems "the held-out report of corner $corner has no cell $cell"
            }
        }
        set report [dict filter $report script {cell result} {expr {$cell in $cells}}]
    }
    dict for {cell result} $report {
        if {[catch {::aged_sense::kit::cell_group $text $cell $library} body]} {
            if {$cells ne "" || ![dict exists $excluded $cell]} {
                lappend problems $body
            }
            continue
        }
        # The nets of the path bench leave a cell out whole, so a library that holds the cell is one
        # that keeps it, such as the library of the measured cells
        set leftOut {}
        if {[dict exists $excluded $cell]} {
            foreach entry [::aged_sense::table_exclusions [dict get $excluded $cell]] {
                lappend leftOut [lrange $entry 0 2]
            }
        }
        set bodies [dict create]
        foreach direct [dict get $result directs] {
            if {![dict exists $direct crossings]} {
                continue
            }
            set key [dict get $direct key]
            if {[list [lindex $key 0] [lindex $key 1] [lindex $key 4]] in $leftOut} {
                continue
            }
            if {![dict exists $bodies $key]} {
                dict set bodies $key [waveforms $body $key]
            }
            set found [dict get $bodies $key]
            if {[llength $found] == 0} {
                lappend problems "$cell [join $key " "]: no ecsm_waveform groups in $library"
                continue
            }
            # The held-out run's capacitor is outside the pin, and the written index holds the pin too
            if {[catch {
                set written [expr {[dict get $direct load] + [written_capacitance $body [lindex $key 1] [lindex $key 3]]}]
                interpolate $found [dict get $direct slew] $written
            } expected]} {
                lappend problems "$cell [join $key " "]: $expected"
                continue
            }
            dict set expected key $key
            foreach entry [::aged_sense::heldout::judge [list $direct] [list $expected]] {
                incr compared
                if {[dict get $entry ratio] > 1.0} {
                    lappend problems [format "%s %s: %s %.2f ps from the written waveforms, %.2f ps run, at %s ns, %s pF" \
                        $cell [join $key " "] [dict get $entry figure] [expr {[dict get $entry table] * 1000}] \
                        [expr {[dict get $entry run] * 1000}] [dict get $entry slew] [dict get $entry load]]
                }
            }
        }
    }
    if {$compared == 0 && [llength $problems] == 0} {
        lappend problems "no held-out point was compared"
    }
    return $problems
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh checks/ecsm_readback.tcl CORNER LIBRARY ?CELL ...?"
        exit 2
    }
    set problems [aged_sense::readback::problems [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]]
    lassign $argv corner library
    foreach problem $problems {
        puts "ECSM read-back miss: $problem"
    }
    if {[llength $problems] > 0} {
        exit 1
    }
    puts "ECSM read-back: the waveforms of $library agree with the held-out runs of corner $corner"
}
