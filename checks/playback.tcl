# Playback bench: ECSM waveforms as PWL sources into a receiver, against the driver's transistors
#
#   tclsh checks/playback.tcl CORNER ?JOBS?

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}
if {![namespace exists ::aged_sense::heldout]} {
    source [file join [file dirname [file normalize [info script]]] heldout.tcl]
}

namespace eval ::aged_sense::playback {
    variable limits {
        share 0.05
        floor 0.002
        step_share 0.02
        tail 2e-9
    }
}

proc ::aged_sense::playback::limit {name} {
    variable limits
    return [dict get $limits $name]
}

# The PWL points of a waveform: the crossing times of its voltage levels, from the driver input's
# threshold crossing, joined to the rails before and after by the slope of the nearest segment
#
# times: seconds after the input crossing, one a level; levels: volts, in the order crossed

proc ::aged_sense::playback::pwl {inputCrossing times levels from to} {
    if {[llength $times] != [llength $levels] || [llength $times] < 2} {
        error "a waveform needs as many crossing times as levels, at least two: [llength $times] times, [llength $levels] levels"
    }
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] <= [lindex $times $k-1]} {
            error "waveform crossing times do not rise at level $k: [join $times " "]"
        }
    }
    set points {}
    lassign [lrange $times 0 1] t1 t2
    lassign [lrange $levels 0 1] v1 v2
    lappend points [list [expr {$inputCrossing + $t1 + ($t2 - $t1) * ($from - $v1) / ($v2 - $v1)}] $from]
    foreach t $times v $levels {
        lappend points [list [expr {$inputCrossing + $t}] $v]
    }
    lassign [lrange $times end-1 end] t1 t2
    lassign [lrange $levels end-1 end] v1 v2
    lappend points [list [expr {$inputCrossing + $t2 + ($t2 - $t1) * ($to - $v2) / ($v2 - $v1)}] $to]
    return $points
}

# Side inputs at their rails, each from a source of its own

proc ::aged_sense::playback::side_sources {prefix side} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set lines {}
    set nets [dict create]
    dict for {pin value} $side {
        set net ${prefix}_[string tolower $pin]
        lappend lines "V$net $net 0 [expr {$value ? $vdd : 0}]"
        dict set nets $pin $net
    }
    return [list $lines $nets]
}

# The driver table a cell plays back: its first combinational table of an arc that the corner
# writes, or for a cell that has none its first table of a clock edge, or nothing

proc ::aged_sense::playback::driver_spec {name excluded} {
    set entries [expr {[dict exists $excluded $name] ? [lmap entry [dict get $excluded $name] {lrange $entry 0 2}] : {}}]
    set specs [::aged_sense::char::table_specs [dict get [::aged_sense::arc_record $name] arcs]]
    foreach types {combinational {rising_edge falling_edge}} {
        foreach spec $specs {
            set arc [list [dict get $spec pin] [lindex [dict get $spec key] 1] [dict get $spec type]]
            if {[dict get $spec type] in $types && $arc ni $entries} {
                return $spec
            }
        }
    }
    return {}
}

# Deck text of one point: the playback circuit and the transistor circuit side by side, each
# with the same capacitor and the same receiver

proc ::aged_sense::playback::point_deck {driver spec receiverRecord measured receiverMeasured slew load corner run} {
    set receiver [::aged_sense::kit::get receiver]
    set facts [::aged_sense::kit::header_facts]
    set vdd [dict get $facts vdd]
    set key [dict get $spec key]
    set inputEdge [dict get $spec input_edge]
    set outputEdge [dict get $spec output_edge]
    set receiverPin [dict get $receiver pin]

    # The driver's waveform at the capacitor plus the receiver's input capacitance
    if {![dict exists $receiverMeasured pincap $receiverPin $outputEdge]} {
        error "no $outputEdge capacitance measured for [dict get $receiverRecord name] $receiverPin"
    }
    set capacitance [dict get $receiverMeasured pincap $receiverPin $outputEdge]
    set values [::aged_sense::heldout::interpolated $measured $key $slew [expr {$load + $capacitance}]]
    if {![dict exists $values crossings]} {
        error "[dict get $driver name] [join $key " "]: no ECSM waveform to play back"
    }
    set ramp [expr {[::aged_sense::measure::ramp $slew $inputEdge] * 1e-9}]
    set times [lmap value [dict get $values crossings] {expr {$value * 1e-9}}]
    set levels [lmap share [::aged_sense::measure::ecsm_voltages $outputEdge] {expr {$share * $vdd}}]
    lassign [expr {$outputEdge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to

    # The driver input starts late enough that the joined waveform starts after time 0, and a
    # driver that holds state starts it after the lead-in that stores the other value
    set lead {}
    set start [::aged_sense::deck::setting start]
    if {[dict exists $spec path]} {
        set lead [::aged_sense::measure::lead_in $driver [dict merge $spec [dict create slew $slew load $load]] $ramp]
        set start [dict get $lead edge]
    }
    set fraction [expr {$inputEdge eq "rise" ? [dict get $facts input_threshold_pct_rise] : 1.0 - [dict get $facts input_threshold_pct_fall]}]
    set earliest [lindex [pwl 0.0 $times $levels $from $to] 0 0]
    set shift [expr {max(0.0, -$earliest - $ramp * $fraction)}]
    set start [expr {$start + $shift}]
    set crossing [expr {$start + $ramp * $fraction}]
    set points [pwl $crossing $times $levels $from $to]

    # Playback circuit
    set receiverName [dict get $receiverRecord name]
    set receiverOutput [lindex [dict get $receiverRecord outputs] 0]
    lassign [::aged_sense::kit::cell_axes $receiverName] receiverSlews receiverLoads
    set receiverLoad [lindex $receiverLoads [expr {[llength $receiverLoads] / 2}]]
    set lines {}
    lassign [side_sources play_side [dict get $receiver side]] sideLines sideNets
    lappend lines {*}$sideLines
    lappend lines "Vplay play_in 0 PWL([join [lmap point $points {format "%.6e %.6e" {*}$point}] " "])"
    lappend lines [::aged_sense::deck::instance Xplay_receiver $receiverRecord [dict merge $sideNets [dict create $receiverPin play_in $receiverOutput play_out]]]
    lappend lines "Cplay_out play_out 0 [::aged_sense::deck::number [expr {$receiverLoad * 1e-12}]]"

    # Transistor circuit: the driver's own input ramp, side state, capacitor and the same receiver
    set driverPin [dict get $spec pin]
    set driverOutput [lindex [dict get $driver outputs] 0]
    if {[llength $lead] > 0} {
        set driverNets [dict map {pin wave} [dict get $lead waves] {expr {$pin eq $driverPin ? "cell_in" : "cell_side_[string tolower $pin]"}}]
        lappend lines {*}[lead_sources $lead $shift $driverPin] \
            [::aged_sense::deck::instance Xcell_driver $driver [dict merge $driverNets [dict create $driverOutput cell_mid]]]
        lappend lines {*}[held_load cell_mid $load [dict get $lead rail] [expr {[dict get $lead joined] + $shift}]]
    } else {
        lassign [expr {$inputEdge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] inFrom inTo
        lassign [side_sources cell_side [dict get $spec side]] sideLines driverNets
        lappend lines {*}$sideLines
        lappend lines "Vcell_in cell_in 0 PWL(0 $inFrom [::aged_sense::deck::number $start] $inFrom [::aged_sense::deck::number [expr {$start + $ramp}]] $inTo)"
        lappend lines [::aged_sense::deck::instance Xcell_driver $driver [dict merge $driverNets [dict create $driverPin cell_in $driverOutput cell_mid]]]
        lappend lines "Ccell_mid cell_mid 0 [::aged_sense::deck::number [expr {$load * 1e-12}]]"
    }
    lassign [side_sources cell_receiver_side [dict get $receiver side]] sideLines receiverNets
    lappend lines {*}$sideLines
    lappend lines [::aged_sense::deck::instance Xcell_receiver $receiverRecord [dict merge $receiverNets [dict create $receiverPin cell_mid $receiverOutput cell_out]]]
    lappend lines "Ccell_out cell_out 0 [::aged_sense::deck::number [expr {$receiverLoad * 1e-12}]]"

    # Delays from the driver input's threshold crossing and from the receiver input's 50% crossing
    set receiverEdge [expr {$outputEdge eq "rise" ? "fall" : "rise"}]
    set half [::aged_sense::deck::number [expr {$vdd / 2.0}]]
    set inputLevel [::aged_sense::deck::number [expr {$fraction * $vdd}]]
    set measures [list \
        "meas tran play_total_p trig at=[::aged_sense::deck::number $crossing] targ v(play_out) val=$half $receiverEdge=LAST" \
        "meas tran play_own_p trig v(play_in) val=$half $outputEdge=1 targ v(play_out) val=$half $receiverEdge=LAST" \
        "meas tran cell_total_p trig v(cell_in) val=$inputLevel $inputEdge=1 td=[::aged_sense::deck::number $start] targ v(cell_out) val=$half $receiverEdge=LAST" \
        "meas tran cell_own_p trig v(cell_mid) val=$half $outputEdge=LAST targ v(cell_out) val=$half $receiverEdge=LAST"]
    set transition [::aged_sense::table::lookup {*}[::aged_sense::char::table_axes $measured $key] \
        [dict get $measured tables $key transition] $slew [expr {$load + $capacitance}]]
    set step [expr {[limit step_share] * min($ramp, $transition * 1e-9)}]
    set stop [expr {[lindex $points end 0] + [limit tail]}]

    set netlists [lsort -unique [list [::aged_sense::build_path netlist $corner [dict get $driver name].spice] \
        [::aged_sense::build_path netlist $corner $receiverName.spice]]]
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            error "netlist of corner $corner not found: $netlist"
        }
    }
    set devices [lmap device [concat [dict get $driver devices] [dict get $receiverRecord devices]] {dict get $device model}]
    set text [::aged_sense::deck::fill playback.sp [list @RUN@ $run @DRIVER@ [dict get $driver name] @RECEIVER@ $receiverName \
        @CORNER@ $corner @MODELS@ [::aged_sense::deck::model_line $devices] \
        @NETLISTS@ [join [lmap netlist $netlists {format ".include \"%s\"" [file normalize $netlist]}] \n] \
        @TEMP@ [::aged_sense::deck::number [dict get $facts temperature]] \
        @RELTOL@ [::aged_sense::deck::number [::aged_sense::deck::setting reltol]] @VDD@ [::aged_sense::deck::number $vdd] \
        @CIRCUITS@ [join $lines \n] @STEP@ [::aged_sense::deck::number $step] @STOP@ [::aged_sense::deck::number $stop] \
        @MEASURES@ [join $measures \n]]]
    return [list $text $points]
}

# PWL sources of a driver's lead-in, every time shifted; the measured pin drives cell_in

proc ::aged_sense::playback::lead_sources {lead shift pin} {
    set lines {}
    dict for {input wave} [dict get $lead waves] {
        set net [expr {$input eq $pin ? "cell_in" : "cell_side_[string tolower $input]"}]
        set points [lmap {time level} $wave {format "%s %s" [::aged_sense::deck::number [expr {$time == 0 ? 0 : $time + $shift}]] [::aged_sense::deck::number $level]}]
        lappend lines "V$net $net 0 PWL([join $points " "])"
    }
    return $lines
}

# A driver's capacitor behind a switch, charged to the stored value's rail until it joins the
# output, as in seq.sp

proc ::aged_sense::playback::held_load {net load rail joined} {
    set times [lmap value [::aged_sense::measure::switched $joined 1] {::aged_sense::deck::number $value}]
    set joins [lmap value [::aged_sense::measure::switched $joined 0] {::aged_sense::deck::number $value}]
    return [list "Scell_load $net cell_loaded cell_loadcontrol 0 cell_switch" \
        "Ccell_mid cell_loaded 0 [::aged_sense::deck::number [expr {$load * 1e-12}]]" \
        "Scell_charge cell_loaded cell_rail cell_chargecontrol 0 cell_switch" \
        "Vcell_rail cell_rail 0 [::aged_sense::deck::number $rail]" \
        "Vcell_loadcontrol cell_loadcontrol 0 PWL($joins)" "Vcell_chargecontrol cell_chargecontrol 0 PWL($times)" \
        ".model cell_switch sw vt=0.5 vh=0 ron=1 roff=1e12"]
}

# The two delays of one point against their allowances; returns one entry a delay

proc ::aged_sense::playback::judge {values} {
    set entries {}
    foreach delay {total own} {
        set played [dict get $values play_$delay]
        set simulated [dict get $values cell_$delay]
        set error [expr {abs($played - $simulated)}]
        set allowed [expr {max([limit share] * abs($simulated), [limit floor])}]
        lappend entries [dict create delay $delay played $played simulated $simulated error $error ratio [expr {$error / $allowed}]]
    }
    return $entries
}

# One cell as a driver at three held-out points inside the pool; returns its entries

proc ::aged_sense::playback::cell {name corner excluded} {
    set receiver [::aged_sense::kit::get receiver]
    set spec [driver_spec $name $excluded]
    if {$spec eq ""} {
        return {}
    }
    set driver [::aged_sense::cell_record $name]
    set receiverRecord [::aged_sense::cell_record [dict get $receiver cell]]
    set measured [::aged_sense::read_dict [::aged_sense::build_path meas $corner $name.tcl] \
        "measurements of $name at corner $corner (run char_cell first)"]
    set receiverMeasured [::aged_sense::read_dict [::aged_sense::build_path meas $corner [dict get $receiver cell].tcl] \
        "measurements of the receiver [dict get $receiver cell] at corner $corner"]
    lassign [::aged_sense::grid::kit_axes $name] kitSlews kitLoads
    set folders {}
    set points {}
    foreach slew [::aged_sense::heldout::positions $kitSlews] load [::aged_sense::heldout::positions $kitLoads] {
        set folder [::aged_sense::build_path runs $corner $name playback [format "%s_%s" $slew $load]]
        lassign [point_deck $driver $spec $receiverRecord $measured $receiverMeasured $slew $load $corner playback] text
        ::aged_sense::deck::prepare $folder $text
        lappend folders $folder
        lappend points [list $slew $load]
    }
    ::aged_sense::deck::submit $folders
    set entries {}
    foreach folder $folders point $points {
        set values [::aged_sense::measure::read_log [file join $folder run.log] {(?:play|cell)_[a-z]+_p}]
        set read [dict create]
        foreach figure {play_total play_own cell_total cell_own} {
            dict set read $figure [expr {[::aged_sense::measure::value $values ${figure}_p $folder "$figure of the playback"] * 1e9}]
        }
        foreach entry [judge $read] {
            lappend entries [dict merge $entry [dict create key [dict get $spec key] slew [lindex $point 0] load [lindex $point 1]]]
        }
    }
    return $entries
}

# The bench over several cells; adds its misses to the exclusion list of the corner

proc ::aged_sense::playback::run {names corner jobs} {
    ::aged_sense::use_corner $corner $names
    ::aged_sense::deck::configure $jobs
    set excludedFile [::aged_sense::build_path checks $corner excluded.tcl]
    set excluded [::aged_sense::read_dict $excludedFile "exclusion list of corner $corner (run the held-out bench first)"]
    set report [::aged_sense::run_cells "playback bench at corner $corner" $names \
        [list apply {{corner excluded name} {::aged_sense::playback::cell $name $corner $excluded}} $corner $excluded]]
    dict for {name entries} $report {
        set entry [::aged_sense::worst_entry $entries]
        if {$entry eq "" || [dict get $entry ratio] <= 1.0} {
            continue
        }
        lassign [dict get $entry key] pin output side edge type
        dict lappend excluded $name [list $pin $output $type [dict get $entry delay] \
            [format "%s delay %.2f ps played back, %.2f ps from transistors, at %s ns and %s pF" [dict get $entry delay] \
                [expr {[dict get $entry played] * 1000}] [expr {[dict get $entry simulated] * 1000}] \
                [dict get $entry slew] [dict get $entry load]] playback]
    }
    ::aged_sense::write_dict [::aged_sense::build_path checks $corner playback.tcl] \
        "playback bench at corner $corner, written by checks/playback.tcl" $report
    ::aged_sense::write_dict $excludedFile \
        "arcs left out at corner $corner for a held-out, grid or playback miss, written by checks/heldout.tcl and checks/playback.tcl" $excluded
    return $report
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    source [file join $root flows cells.tcl]
    lassign [aged_sense::corner_arguments checks/playback.tcl $argv] corner jobs
    set cells [built_cells $corner]
    dict for {name entries} [aged_sense::playback::run $cells $corner $jobs] {
        set entry [aged_sense::worst_entry $entries]
        if {$entry ne ""} {
            puts [format "%s: worst %s delay %.2f of its allowance" $name [dict get $entry delay] [dict get $entry ratio]]
        }
    }
}
