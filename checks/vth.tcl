# Threshold sweep: every device of every aged netlist against its fresh twin and its requested shift
#
#   tclsh checks/vth.tcl CORNER ?CELL ...?
#
# Each device is copied with its gate source, if it has one, and its gate is swept at
# |Vds| = 0.05 V. The threshold is the gate voltage where |Id| reaches 100 nA times W/L a finger.

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}

namespace eval ::aged_sense::vth {
    variable settings {
        drain 0.05
        current 100e-9
        step 0.5e-3
        share 0.02
        floor 1e-3
    }
}

proc ::aged_sense::vth::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Devices of a netlist file with the DC source on each gate, keyed by device name

proc ::aged_sense::vth::devices {file cell} {
    set text [::aged_sense::read_text $file netlist]
    set devices [dict create]
    set shifts [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            continue
        }
        if {!$inside || [llength $words] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            break
        }
        set head [string tolower [string index [lindex $words 0] 0]]
        if {$head eq "v"} {
            if {[llength $words] != 5 || [string toupper [lindex $words 3]] ne "DC"} {
                error "$file: cannot read gate source '$line'"
            }
            dict set shifts [lindex $words 1] [list [lindex $words 2] [lindex $words 4]]
        } elseif {$head eq "x"} {
            dict set devices [lindex $words 0] [::aged_sense::netlist::device_record $words "$file: [lindex $words 0]"]
        } else {
            error "$file: cannot read '$line'"
        }
    }
    if {[dict size $devices] == 0} {
        error "$file: no device of $cell"
    }
    dict for {name device} $devices {
        set gate [dict get $device gate]
        set shift 0.0
        if {[dict exists $shifts $gate]} {
            set shift [::aged_sense::netlist::number [lindex [dict get $shifts $gate] 1]]
        }
        dict set devices $name shift $shift
    }
    return $devices
}

# Deck lines of one device on the swept gate, behind its gate source

proc ::aged_sense::vth::device_lines {id device vdd} {
    set drain [expr {[dict get $device kind] eq "pmos" ? $vdd - [setting drain] : [setting drain]}]
    set rail [expr {[dict get $device kind] eq "pmos" ? "vpower" : "0"}]
    set line "X$id d_$id g_$id $rail $rail [dict get $device model] w=[dict get $device w] l=[dict get $device l]"
    if {[dict exists $device ng]} {
        append line " ng=[dict get $device ng]"
    }
    if {[dict get $device m] > 1} {
        append line " m=[dict get $device m]"
    }
    return [list \
        "Vshift_$id g_$id gate DC [format %.6e [dict get $device shift]]" \
        "Vdrain_$id d_$id 0 DC [::aged_sense::deck::number $drain]" \
        $line]
}

# The requested shift of every device at a corner, from its stress file and never from the aged
# netlist's gate sources, so that a netlist writer cannot be compared with itself. Both kinds are
# listed as the threshold magnitude they gain; a device the file does not list is not shifted.

proc ::aged_sense::vth::requested {corner} {
    return [dict get [::aged_sense::stress::read_file $corner] cells]
}

# Each device of a corner's netlists with its fresh twin and its requested shift

proc ::aged_sense::vth::pairs {corner cells} {
    set requested [requested $corner]
    set pairs {}
    foreach cell $cells {
        set fresh [devices [::aged_sense::build_path netlist [::aged_sense::kit::get corner] $cell.spice] $cell]
        set aged [devices [::aged_sense::build_path netlist $corner $cell.spice] $cell]
        if {![dict exists $requested $cell]} {
            error "the stress file of corner $corner lists no device of $cell"
        }
        dict for {name device} $fresh {
            if {![dict exists $aged $name]} {
                error "$corner netlist of $cell has no device $name"
            }
            set expected 0.0
            if {[dict exists $requested $cell $name]} {
                set entry [dict get $requested $cell $name]
                if {[dict get $entry kind] ne [dict get $device kind]} {
                    error "the stress file of corner $corner lists $cell $name as [dict get $entry kind], the netlist as [dict get $device kind]"
                }
                set expected [dict get $entry shift]
            }
            lappend pairs [dict create cell $cell device $name kind [dict get $device kind] \
                expected $expected fresh_shift [dict get $device shift] \
                fresh $device aged [dict get $aged $name]]
        }
    }
    return $pairs
}

# The sweep of a corner's netlists against the fresh ones; returns a row a device

proc ::aged_sense::vth::sweep {corner cells folder} {
    ::aged_sense::kit::use_corner $corner
    return [measure [pairs $corner $cells] $corner $folder]
}

# One deck sweeping both devices of every pair, run at once; the threshold is where |Id|
# reaches the current times W/L of each finger

proc ::aged_sense::vth::measure {pairs corner folder} {
    set rows [sweep_deck $pairs $corner $folder]
    global env
    set env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b [file join $folder deck.sp] > [file join $folder run.log] 2>@1} message]} {
        error "ngspice failed in [file join $folder deck.sp]: $message"
    }
    return [moves $rows $folder]
}

# The sweep's deck in its folder, for a caller that runs it in the pool; returns the rows that
# moves reads the run's log by

proc ::aged_sense::vth::sweep_deck {pairs corner folder} {
    set facts [::aged_sense::kit::header_facts]
    set vdd [dict get $facts vdd]
    set lines {}
    set measures {}
    set models {}
    set rows {}
    set serial 0
    foreach pair $pairs {
        set ids {}
        foreach copy [list [dict get $pair fresh] [dict get $pair aged]] {
            set id d[incr serial]
            lappend lines {*}[device_lines $id $copy $vdd]
            lappend models [dict get $copy model]
            set target [expr {[setting current] * [dict get $copy w] / [dict get $copy l] * [dict get $copy m]}]
            set sign [expr {[dict get $copy kind] eq "pmos" ? 1 : -1}]
            lappend measures "meas dc v_$id when i(vdrain_$id)=[format %.6e [expr {$sign * $target}]] cross=1"
            lappend ids $id
        }
        lappend rows [dict merge [dict remove $pair fresh aged] [dict create ids $ids]]
    }
    set text [::aged_sense::deck::fill vth.sp [list @RUN@ vth @CORNER@ $corner \
        @MODELS@ [::aged_sense::deck::model_line $models] \
        @TEMP@ [::aged_sense::deck::number [dict get $facts temperature]] \
        @RELTOL@ [::aged_sense::deck::number [::aged_sense::deck::setting reltol]] \
        @VDD@ [::aged_sense::deck::number $vdd] @STEP@ [::aged_sense::deck::number [setting step]] \
        @DEVICES@ [join $lines \n] @MEASURES@ [join $measures \n]]]
    ::aged_sense::deck::prepare $folder $text
    return $rows
}

# Each pair's threshold move from a sweep's log

proc ::aged_sense::vth::moves {rows folder} {
    set values [::aged_sense::measure::read_log [file join $folder run.log] {v_d[0-9]+}]
    set result {}
    foreach row $rows {
        lassign [dict get $row ids] freshId agedId
        foreach id [list $freshId $agedId] {
            if {![dict exists $values v_$id]} {
                error "threshold of [dict get $row cell] [dict get $row device] not found in [file join $folder deck.sp]"
            }
        }
        set gates [list [dict get $values v_$freshId] [dict get $values v_$agedId]]
        # The PMOS threshold magnitude is the supply less the gate voltage, so its move is the
        # fresh gate voltage less the aged one
        if {[dict get $row kind] eq "pmos"} {
            set move [expr {[lindex $gates 0] - [lindex $gates 1]}]
        } else {
            set move [expr {[lindex $gates 1] - [lindex $gates 0]}]
        }
        lappend result [dict merge [dict remove $row ids] [dict create move $move]]
    }
    return $result
}

# Problems of a sweep: a device whose threshold magnitude moved off its requested shift by more
# than 1 mV or 2% of it, whichever is larger

proc ::aged_sense::vth::problems {rows} {
    set problems {}
    foreach row $rows {
        set move [dict get $row move]
        set expected [dict get $row expected]
        if {abs($move - $expected) > max([setting floor], [setting share] * abs($expected))} {
            lappend problems [format "%s %s: %s threshold moved %.2f mV, %.2f mV requested" [dict get $row cell] [dict get $row device] \
                [string toupper [dict get $row kind]] [expr {$move * 1000}] [expr {$expected * 1000}]]
        }
    }
    return $problems
}

# The largest requested shift of each kind over the rows of a sweep, and its measured move

proc ::aged_sense::vth::largest {rows kind} {
    set largest {}
    foreach row $rows {
        if {[dict get $row kind] eq $kind && ($largest eq "" || [dict get $row expected] > [dict get $largest expected])} {
            set largest $row
        }
    }
    return $largest
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    source [file join $root flows cells.tcl]
    set corner [lindex $argv 0]
    if {$corner eq ""} {
        puts stderr "usage: tclsh checks/vth.tcl CORNER ?CELL ...?"
        exit 2
    }
    set cells [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : [stateless [corner_cells $corner]]}]
    set rows [aged_sense::vth::sweep $corner $cells [aged_sense::build_path runs $corner vth]]
    aged_sense::write_dict [aged_sense::build_path checks $corner vth.tcl] \
        "threshold sweep of corner $corner, written by checks/vth.tcl" [dict create rows $rows]
    set problems [aged_sense::vth::problems $rows]
    foreach problem $problems {
        puts "threshold sweep miss: $problem"
    }
    if {[llength $problems] > 0} {
        exit 1
    }
    puts "threshold sweep of $corner: [llength $rows] devices, each within 1 mV or 2% of its requested shift"
    foreach kind {pmos nmos} {
        set row [aged_sense::vth::largest $rows $kind]
        if {$row ne ""} {
            puts [format "  largest %s shift: %s %s, %.2f mV requested, %.2f mV measured" [string toupper $kind] \
                [dict get $row cell] [dict get $row device] [expr {[dict get $row expected] * 1000}] [expr {[dict get $row move] * 1000}]]
        }
    }
}
