# Deck templates, simulator settings and the run pool

namespace eval ::aged_sense::deck {
    # Chosen by the convergence test at the four grid corners (Method, section Time step)
    variable settings {
        reltol 1e-3
        step_share 0.02
        start 10e-12
        stop 20e-9
        settle 0.05
        disable_window 0.5e-9
        pincap_window 0.5e-9
        lead_slew 0.01
        lead_ramps 4
        lead_floor 0.5e-9
    }
    # "generated" reads the build's model include; "kit" reads the kit's whole section, as the
    # test that proves the include changes no figure needs. A kit whose section is not cut is
    # always read whole.
    variable models generated
    variable templates [file join [file dirname [file dirname [file normalize [info script]]]] decks]
    variable queue {}
    variable running 0
    variable jobs 1
    variable wake 0
    # One line per finished run when set; the test suite clears it
    variable progress 1
    variable known 0
    variable done 0
    variable spent {}
}

proc ::aged_sense::deck::setting {name} {
    variable settings
    return [dict get $settings $name]
}

proc ::aged_sense::deck::template {name} {
    variable templates
    return [::aged_sense::read_text [file join $templates $name] "deck template"]
}

proc ::aged_sense::deck::fill {name mapping} {
    set text [string map $mapping [template $name]]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "deck $name: placeholder $placeholder is not filled"
    }

    # A kit's compiled models load before ngspice reads the circuit
    set pre [pre_lines]
    if {[llength $pre] > 0} {
        set at [string first "\n.control\n" $text]
        if {$at < 0} {
            error "deck $name has no .control section to load the compiled models of kit [::aged_sense::kit::name] in"
        }
        set text [string replace $text $at [expr {$at + 9}] "\n.control\n[join $pre \n]\n"]
    }
    return $text
}

# The control lines that load the selected kit's compiled models, which ngspice runs before it
# reads the circuit

proc ::aged_sense::deck::pre_lines {} {
    return [lmap file [::aged_sense::kit::osdi_files] {format "pre_osdi %s" [file normalize $file]}]
}

proc ::aged_sense::deck::number {value} {
    return [format %.6g $value]
}

# The control line that sets a PWL source to a list of times and levels

proc ::aged_sense::deck::pwl {source wave} {
    return "alter @v$source\[pwl\] = \[ [join [lmap value $wave {number $value}] " "] \]"
}

# The line that loads the device models of a deck

proc ::aged_sense::deck::model_line {devices} {
    variable models
    if {![::aged_sense::kit::get cut]} {
        return ".lib \"[::aged_sense::kit::path models]\" [::aged_sense::kit::get section]"
    }
    switch -- $models {
        generated {
            return ".include \"[file normalize [::aged_sense::models::include $devices]]\""
        }
        kit {
            return ".lib \"[::aged_sense::kit::path models]\" [::aged_sense::kit::get section]"
        }
        default {
            error "unknown model source '$models'"
        }
    }
}

# The deck's rail of a supply or well port, or nothing for a signal port

proc ::aged_sense::deck::rail {port} {
    if {$port eq [::aged_sense::kit::get power] || $port eq [::aged_sense::kit::get nwell]} {
        return vpower
    }
    if {$port eq [::aged_sense::kit::get ground] || $port eq [::aged_sense::kit::get pwell]} {
        return vground
    }
    return ""
}

# An instance line with its ports mapped to nets; supplies go to the deck's rails

proc ::aged_sense::deck::instance {name record nets} {
    set pins {}
    foreach port [dict get $record ports] {
        set rail [rail $port]
        if {$rail ne ""} {
            lappend pins $rail
        } elseif {[dict exists $nets $port]} {
            lappend pins [dict get $nets $port]
        } else {
            error "[dict get $record name]: port $port has no net in the deck"
        }
    }
    return "$name [join $pins " "] [dict get $record name]"
}

# The parts common to every cell deck: models, supplies, sources and the instance

# fixture: "" for none, "three_state" for the output pull and holding source of a
# three-state cell, "output_source" for a source on the output, as pin capacitance needs, and
# "sequence" for the sources of seq.sp, which follow a lead-in

proc ::aged_sense::deck::cell_mapping {record corner netlist run fixture overrides} {
    set header [::aged_sense::kit::header_facts]
    set vdd [dict get $header vdd]
    set output [string tolower [lindex [dict get $record outputs] 0]]
    set sources {}
    foreach pin [dict get $record inputs] {
        set net [string tolower $pin]
        if {$fixture eq "sequence"} {
            lappend sources "V$net $net 0 PWL(0 0 1 0)"
        } else {
            lappend sources "V$net $net 0 PULSE(0 0 [number [setting start]] 1p 1p 1 2)"
        }
    }
    set extra {}
    switch -- $fixture {
        sequence {}
        three_state {
            lappend extra "Spull $output pullrail pullcontrol 0 rail_switch" \
                "Vpullrail pullrail 0 PULSE(0 0 0 1p 1p 1 2)" \
                "Vpullcontrol pullcontrol 0 PULSE(0 0 0 1p 1p 1 2)" \
                "Shold $output holdnode holdcontrol 0 rail_switch" \
                "Vhold holdnode 0 [number [expr {$vdd / 2.0}]]" \
                "Vholdcontrol holdcontrol 0 PULSE(0 0 0 1p 1p 1 2)" \
                ".model rail_switch sw vt=0.5 vh=0 ron=1 roff=1e12"
        }
        output_source {
            lappend extra "V$output $output 0 PULSE(0 0 [number [setting start]] 1p 1p 1 2)"
        }
        "" {}
        default {
            error "unknown deck fixture '$fixture'"
        }
    }
    set pins {}
    foreach port [dict get $record ports] {
        set rail [rail $port]
        lappend pins [expr {$rail ne "" ? $rail : [string tolower $port]}]
    }
    set mapping [list \
        @RUN@ $run @CELL@ [dict get $record name] @CORNER@ $corner \
        @MODELS@ [model_line [lmap device [dict get $record devices] {dict get $device model}]] \
        @NETLIST@ [file normalize $netlist] @TEMP@ [number [dict get $header temperature]] \
        @RELTOL@ [number [setting reltol]] @VDD@ [number $vdd] \
        @SOURCES@ [join $sources \n] @PINS@ [join $pins " "] \
        @OUTPUT@ $output @FIXTURE@ [join $extra \n]]
    return [concat $mapping $overrides]
}

# Control lines setting every input: the switching pin ramps, the others sit at their side state;
# the switching pin may be an output driven by its own source
#
# lead: a lead-in in seconds before the switching pin's ramp, during which the other inputs ramp
# from their other values to the side state, as the history bench needs

proc ::aged_sense::deck::drive {record pin edge side ramp {lead 0}} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set lines {}
    set pins [dict get $record inputs]
    if {$pin ni $pins} {
        lappend pins $pin
    }
    foreach input $pins {
        set at [setting start]
        if {$input eq $pin} {
            lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
            set at [expr {$at + $lead}]
        } else {
            set to [expr {[dict get $side $input] ? $vdd : 0}]
            set from [expr {$lead > 0 ? $vdd - $to : $to}]
        }
        set net [string tolower $input]
        lappend lines "alter @v$net\[pulse\] = \[ [number $from] [number $to] [number $at] [number $ramp] [number $ramp] 1 2 \]"
    }
    return $lines
}

# Run pool
#
# A caller inside a coroutine hands over a list of runs and yields; it is resumed
# with the run folders once every one of them has ended.

proc ::aged_sense::deck::configure {count} {
    variable jobs
    if {![string is integer -strict $count] || $count < 1} {
        error "-jobs must be a whole number of at least 1, not '$count'"
    }
    set jobs $count
}

proc ::aged_sense::deck::prepare {folder deckText} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deckText
    close $channel
    return $folder
}

proc ::aged_sense::deck::submit {folders} {
    variable queue
    set caller [info coroutine]
    if {$caller eq ""} {
        error "deck::submit runs inside a coroutine"
    }
    set batch [dict create caller $caller left [llength $folders] failed {}]
    incr ::aged_sense::deck::known [llength $folders]
    set id [incr ::aged_sense::deck::batches]
    set ::aged_sense::deck::batch($id) $batch
    foreach folder $folders {
        lappend queue [list $id $folder]
    }
    after 0 [namespace current]::start
    set failed [yield]
    if {[llength $failed] > 0} {
        error "ngspice failed in [join $failed ", "]"
    }
    return $folders
}

proc ::aged_sense::deck::start {} {
    variable queue
    variable running
    variable jobs
    global env

    # One thread a run, whatever the caller's environment says
    set env(OMP_NUM_THREADS) 1
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue entry]
        lassign $entry id folder
        set ::aged_sense::deck::began($folder) [clock milliseconds]
        set log [open [file join $folder run.log] w]
        set pipe [open |[list ngspice -b [file join $folder deck.sp] 2>@1] r]
        fconfigure $pipe -blocking 0 -translation binary
        fileevent $pipe readable [list [namespace current]::collect $pipe $log $id $folder]
        incr running
    }
}

proc ::aged_sense::deck::collect {pipe log id folder} {
    variable running
    variable wake
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    close $log
    set wall [expr {([clock milliseconds] - $::aged_sense::deck::began($folder)) / 1000.0}]
    set seconds [open [file join $folder seconds] w]
    puts $seconds $wall
    close $seconds
    unset ::aged_sense::deck::began($folder)
    incr running -1
    finished $folder $wall
    upvar #0 ::aged_sense::deck::batch($id) batch
    if {$status} {
        dict lappend batch failed "$folder ($message)"
    }
    dict incr batch left -1
    if {[dict get $batch left] == 0} {
        set caller [dict get $batch caller]
        set failed [dict get $batch failed]
        unset batch
        after 0 [list $caller $failed]
    }
    start
    incr wake
}

# Count a finished run against its corner and print its progress line: corner, cell, arc and
# pass of a run under the runs folder, the folder of any other

proc ::aged_sense::deck::finished {folder seconds} {
    variable progress
    variable known
    variable done
    variable spent
    incr done
    set parts [file split $folder]
    set base [file split [::aged_sense::build_path runs]]
    set corner ""
    set what $folder
    if {[lrange $parts 0 [llength $base]-1] eq $base && [llength $parts] > [llength $base] + 2} {
        lassign [lrange $parts [llength $base] end] corner cell pass arc
        set what [join [lsearch -all -inline -not -exact [list $corner $cell $arc $pass] ""] " "]
    }
    if {$corner ne ""} {
        dict set spent $corner [expr {([dict exists $spent $corner] ? [dict get $spent $corner] : 0.0) + $seconds}]
    }
    if {$progress} {
        puts "$what: run $done of $known"
        flush stdout
    }
}

# ngspice seconds of the finished runs of a corner

proc ::aged_sense::deck::spent {corner} {
    variable spent
    return [expr {[dict exists $spent $corner] ? [dict get $spent $corner] : 0.0}]
}

# Runs each body as a coroutine and waits until all have ended; returns name to {ok|error message errorinfo}

proc ::aged_sense::deck::run_all {bodies} {
    variable live
    variable outcomes
    set live [dict create]
    set outcomes [dict create]
    foreach {name script} $bodies {
        set coroutine [namespace current]::task[incr ::aged_sense::deck::tasks]
        dict set live $coroutine $name
        coroutine $coroutine [namespace current]::task_body $coroutine $name $script
    }
    while {[dict size $live] > 0} {
        vwait ::aged_sense::deck::wake
    }
    return $outcomes
}

proc ::aged_sense::deck::task_body {coroutine name script} {
    variable live
    variable outcomes
    variable wake
    if {[catch {uplevel #0 $script} message options]} {
        dict set outcomes $name [list error $message [dict get $options -errorinfo]]
    } else {
        dict set outcomes $name [list ok $message {}]
    }
    dict unset live $coroutine
    incr wake
}
