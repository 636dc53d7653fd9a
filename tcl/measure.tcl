# Measurement lines for the control blocks, and reading them back from the run log

namespace eval ::aged_sense::measure {
    # ECSM voltage points, as shares of the swing counted from the starting rail
    variable ecsm_levels {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
    # Warnings that leave a run as it was: a table transient that ends on its stop condition
    # has its later breakpoint refused
    variable harmless {{command 'stop' would set breakpoint in the past}}
}

# Full length of a straight ramp for a library slew; Liberty's threshold-to-threshold time is the
# library slew times slew_derate_from_library

proc ::aged_sense::measure::ramp {slew edge} {
    set facts [::aged_sense::kit::header_facts]
    set span [expr {[dict get $facts slew_upper_threshold_pct_$edge] - [dict get $facts slew_lower_threshold_pct_$edge]}]
    return [expr {$slew * [dict get $facts slew_derate_from_library] / $span}]
}

# The library slew of a measured threshold-to-threshold time

proc ::aged_sense::measure::library_slew {time} {
    return [expr {$time / [dict get [::aged_sense::kit::header_facts] slew_derate_from_library]}]
}

proc ::aged_sense::measure::crossing {edge fraction} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    return [::aged_sense::deck::number [expr {$fraction * $vdd}]]
}

proc ::aged_sense::measure::output_net {record} {
    return [string tolower [lindex [dict get $record outputs] 0]]
}

# Time at which a ramp starting at the deck's start, after a lead-in, crosses the input threshold

proc ::aged_sense::measure::input_crossing_time {edge ramp {lead 0}} {
    set threshold [dict get [::aged_sense::kit::header_facts] input_threshold_pct_$edge]
    set fraction [expr {$edge eq "rise" ? $threshold : 1.0 - $threshold}]
    return [expr {[::aged_sense::deck::setting start] + $lead + $ramp * $fraction}]
}

# The lead-in of a point in seconds: that of a sequential point's path of changes, the history
# bench's, or none

proc ::aged_sense::measure::lead {point} {
    if {[dict exists $point path]} {
        return [expr {max([llength [dict get $point path]] - 1, 1) * [lead_step [lead_ramp]]}]
    }
    return [expr {[dict exists $point lead] ? [dict get $point lead] : 0.0}]
}

# The ramp of a lead-in's changes in seconds, that of the lead-in slew whatever the point's slew.
# The measured edge's step bound holds over the whole transient, and a lead-in at a slow point's
# own ramp would last tens of ns at a step set by its fast output edge.

proc ::aged_sense::measure::lead_ramp {} {
    return [expr {[ramp [::aged_sense::deck::setting lead_slew] rise] * 1e-9}]
}

# The time between the changes of a sequence: a count of their ramp, and no less than the floor
# within which an output that drives no load settles after a clock edge

proc ::aged_sense::measure::lead_step {ramp} {
    return [expr {max([::aged_sense::deck::setting lead_ramps] * $ramp, [::aged_sense::deck::setting lead_floor])}]
}

# Sources, load and, on a three-state cell, the pull and the holding source of one point
#
# An enable point starts with the output pulled to the opposite rail, released when the
# enable input crosses its threshold. A disable point holds the output at half the supply.

proc ::aged_sense::measure::stimulus {record point ramp} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set lead [lead $point]
    dict with point {}
    set lines [::aged_sense::deck::drive $record $pin $input_edge $side $ramp $lead]
    lappend lines "alter cload = [::aged_sense::deck::number [expr {$load * 1e-12}]]"
    if {![dict get $record three_state]} {
        return $lines
    }
    set pull {0 0 0}
    set hold {0 0 0}
    set rail 0
    if {$type eq "three_state_enable"} {
        set pull [list 1 0 [input_crossing_time $input_edge $ramp $lead]]
        set rail [expr {$output_edge eq "rise" ? 0 : $vdd}]
    } elseif {$type eq "three_state_disable"} {
        set hold {1 1 0}
    }
    lappend lines "alter @vpullrail\[pulse\] = \[ [::aged_sense::deck::number $rail] [::aged_sense::deck::number $rail] 0 1p 1p 1 2 \]"
    foreach name {pullcontrol holdcontrol} levels [list $pull $hold] {
        lassign $levels from to at
        lappend lines "alter @v$name\[pulse\] = \[ $from $to [::aged_sense::deck::number $at] 1p 1p 1 2 \]"
    }
    return $lines
}

# The lead-in of a sequential point: every input follows the path of changes that brings the
# cell to its stored value from power-up, one change a step, and then the measured edge
#
# Returns a dict: waves (input to its PWL times and levels), edge (the time the measured ramp
# starts), joined (when the load joins the output) and rail (the stored value's level). The
# load waits on a switch, charged to that rail, and joins the output half a step before the
# edge, so that the lead-in's own output edges settle without it.

proc ::aged_sense::measure::lead_in {record point ramp} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set start [::aged_sense::deck::setting start]
    set leadRamp [lead_ramp]
    set step [lead_step $leadRamp]
    dict with point {}
    set vector [lindex $path 0]
    set waves [step_waves $vector [lrange $path 1 end] $step $leadRamp]
    foreach change [lrange $path 1 end] {
        dict set vector {*}[lrange $change 0 1]
    }
    set edgeTime [expr {$start + [lead $point]}]
    set before [dict merge $side [dict create $pin [expr {$input_edge eq "rise" ? 0 : 1}]]]
    foreach input [dict keys $vector] {
        if {[dict get $vector $input] != [dict get $before $input]} {
            error "the lead-in of [dict get $record name] $pin ends at [::aged_sense::switch::vector_text $vector], not at [::aged_sense::switch::vector_text $before]"
        }
    }
    dict lappend waves $pin $edgeTime [expr {$input_edge eq "rise" ? 0 : $vdd}] [expr {$edgeTime + $ramp}] [expr {$input_edge eq "rise" ? $vdd : 0}]
    return [dict create waves $waves edge $edgeTime joined [expr {$edgeTime - $step / 2.0}] rail [expr {$stored ? $vdd : 0}]]
}

# PWL waves of every input from a starting vector, then one change a step from the deck's start,
# each a ramp from the other level

proc ::aged_sense::measure::step_waves {vector changes step ramp} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set waves [dict map {input value} $vector {list 0 [expr {$value ? $vdd : 0}]}]
    set at [::aged_sense::deck::setting start]
    foreach change $changes {
        lassign $change input value
        dict lappend waves $input $at [expr {$value ? 0 : $vdd}] [expr {$at + $ramp}] [expr {$value ? $vdd : 0}]
        set at [expr {$at + $step}]
    }
    return $waves
}

# The control lines that set a sequential point's sources and load in seq.sp

proc ::aged_sense::measure::sequence {record point ramp} {
    set lead [lead_in $record $point $ramp]
    set lines {}
    dict for {input wave} [dict get $lead waves] {
        lappend lines [::aged_sense::deck::pwl [string tolower $input] $wave]
    }
    set joined [dict get $lead joined]
    lappend lines "alter cload = [::aged_sense::deck::number [expr {[dict get $point load] * 1e-12}]]" \
        "alter vloadrail = [::aged_sense::deck::number [dict get $lead rail]]" \
        [::aged_sense::deck::pwl prechargecontrol [switched $joined 1]] \
        [::aged_sense::deck::pwl loadcontrol [switched $joined 0]]
    return $lines
}

# The PWL times and levels of a switch control that starts at a level and turns at a time

proc ::aged_sense::measure::switched {at from} {
    return [list 0 $from $at $from [expr {$at + 1e-12}] [expr {1 - $from}]]
}

# A transient stops once the input ramp has ended and the output is near its final rail;
# the output of a slow ramp can settle before the input crosses its threshold

proc ::aged_sense::measure::stop_condition {record edge ramp {lead 0}} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set settle [::aged_sense::deck::setting settle]
    set out [output_net $record]
    set after "time > [::aged_sense::deck::number [expr {[::aged_sense::deck::setting start] + $lead + $ramp}]]"
    if {$edge eq "rise"} {
        return "$after when v($out) > [::aged_sense::deck::number [expr {(1.0 - $settle) * $vdd}]]"
    }
    return "$after when v($out) < [::aged_sense::deck::number [expr {$settle * $vdd}]]"
}

# End time of a table transient, which the output must settle before: it ends on its stop
# condition otherwise, and a run that reaches this time is void

proc ::aged_sense::measure::end_time {point} {
    set ramp [expr {[ramp [dict get $point slew] [dict get $point input_edge]] * 1e-9}]
    set start [expr {[::aged_sense::deck::setting start] + [lead $point]}]
    if {[dict get $point type] eq "three_state_disable"} {
        return [expr {$start + $ramp + [::aged_sense::deck::setting disable_window]}]
    }
    return [expr {$start + $ramp + [::aged_sense::deck::setting stop]}]
}

# One table point: delay and transition of the output edge for one input edge
#
# point: dict with id, pin, type, side, input_edge, output_edge, slew, load, bound and first, and
# lead for the history bench; bound is "ramp", "chain" (the transition just measured in this
# deck), "row" (the transition of the last lightest load run in this deck) or a known output
# transition; first marks the lightest load of a row.

proc ::aged_sense::measure::arc_point {record point} {
    set facts [::aged_sense::kit::header_facts]
    set share [::aged_sense::deck::setting step_share]
    dict with point {}
    set ramp [expr {[ramp $slew $input_edge] * 1e-9}]
    set in [string tolower $pin]
    set out [output_net $record]
    set lines [list "* $id: $type $pin [::aged_sense::switch::vector_text $side] $input_edge to $output_edge, slew $slew, load $load"]

    # A sequential point's measures start at its edge, after the lead-in's own edges
    set after ""
    set edgeStart [::aged_sense::deck::number [expr {[::aged_sense::deck::setting start] + [lead $point]}]]
    if {[dict exists $point path]} {
        lappend lines {*}[sequence $record $point $ramp]
        set after " td=$edgeStart"
    } else {
        lappend lines {*}[stimulus $record $point $ramp]
    }
    set trigger "trig v($in) val=[crossing $input_edge [dict get $facts input_threshold_pct_$input_edge]] $input_edge=1$after"

    if {$bound eq "ramp"} {
        lappend lines "set tmax = [::aged_sense::deck::number [expr {$share * $ramp}]]"
    } elseif {$bound eq "row"} {
        lappend lines "let cap = [::aged_sense::deck::number [expr {$share * $ramp}]]" "let prior = \$rowmax" \
            "if prior < cap" "let cap = prior" "end" "set tmax = \$&cap"
    } elseif {$bound ne "chain"} {
        lappend lines "set tmax = [::aged_sense::deck::number [expr {$share * min($ramp, $bound * 1e-9)}]]"
    }
    if {$type eq "three_state_disable"} {

        set edgeTime t_$id
        set stopTime [end_time $point]
        lappend lines "delete all" "save v($in) vhold#branch"
        lappend lines "tran \$tmax [::aged_sense::deck::number $stopTime] 0 \$tmax"
        lappend lines {*}[disable_measures $id $trigger vhold]
    } else {
        if {$output_edge eq "rise"} {
            set first [dict get $facts slew_lower_threshold_pct_rise]
            set second [dict get $facts slew_upper_threshold_pct_rise]
        } else {
            set first [dict get $facts slew_upper_threshold_pct_fall]
            set second [dict get $facts slew_lower_threshold_pct_fall]
        }
        set edgeTime t_$id
        set stopTime [end_time $point]
        # The energy of a combinational arc comes from the same transient; a three-state arc's
        # decks hold its output by a source that the driver feeds, so its energy has runs of its own
        set energy [expr {$type ni {three_state_enable three_state_disable}}]
        lappend lines "delete all" "save v($in) v($out)[expr {$energy ? " vpower#branch" : ""}]" "stop when [stop_condition $record $output_edge $ramp [lead $point]]"
        lappend lines "tran \$tmax [::aged_sense::deck::number $stopTime] 0 \$tmax"
        lappend lines "let s_$id = vecmax(time)" "print s_$id"

        # The stored value is read at the edge before anything else is measured
        if {[dict exists $point path]} {
            lappend lines "meas tran b_$id find v($out) at=$edgeStart"
        }
        lappend lines "meas tran d_$id $trigger targ v($out) val=[crossing $output_edge [dict get $facts output_threshold_pct_$output_edge]] $output_edge=1$after"
        lappend lines "meas tran t_$id trig v($out) val=[crossing $output_edge $first] $output_edge=1$after targ v($out) val=[crossing $output_edge $second] $output_edge=1$after"
        # A fast input can push the output past its 10% point and back through the coupling
        # of the gates, so each ECSM crossing is the last one before the output settles
        set level 0
        foreach share [ecsm_voltages $output_edge] {
            lappend lines "meas tran e[incr level]_$id $trigger targ v($out) val=[crossing $output_edge $share] $output_edge=LAST"
        }
        if {$energy} {
            lappend lines {*}[::aged_sense::power::energy_measures $id $out {*}[expr {[dict exists $point path] ? $edgeStart : ""}]]
        }
    }

    # Step bounds for the next, heavier load of the row and, from a lightest load, for the next row
    set share [::aged_sense::deck::setting step_share]
    lappend lines "let bound = [::aged_sense::deck::number $ramp]" "if $edgeTime < bound" "let bound = $edgeTime" "end"
    lappend lines "let step = bound * [::aged_sense::deck::number $share]" "set tmax = \$&step"
    if {[dict exists $point first] && [dict get $point first]} {
        lappend lines "let rowstep = $edgeTime * [::aged_sense::deck::number $share]" "set rowmax = \$&rowstep"
    }
    lappend lines "destroy all"
    return $lines
}

# Disable measures on the current through a holding source: the delay from the input's
# threshold to the current's fall to the lower slew threshold, and the fall time between the
# slew thresholds as the transition
#
# The ebufn_2 current levels off near 10% for a few ps after the enable ramp ends, so the lower
# level is taken at its last crossing; a first crossing jumps by several ps as the slew moves.

proc ::aged_sense::measure::disable_measures {id trigger source} {
    set facts [::aged_sense::kit::header_facts]
    set current i($source)
    set lines [list "meas tran h_$id find $current at=[::aged_sense::deck::number [::aged_sense::deck::setting start]]"]
    lappend lines "let high = h_$id * [::aged_sense::deck::number [dict get $facts slew_upper_threshold_pct_fall]]" \
        "let low = h_$id * [::aged_sense::deck::number [dict get $facts slew_lower_threshold_pct_fall]]"
    lappend lines "meas tran d_$id $trigger targ $current val=\$&low cross=LAST"
    lappend lines "meas tran t_$id trig $current val=\$&high cross=1 targ $current val=\$&low cross=LAST"
    return $lines
}

# The output at a sequential point's edge against the value its lead-in stored, within the
# settling share of the supply; a lead-in that stored another value voids the point

proc ::aged_sense::measure::check_stored {values id folder stored path} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set level [value $values b_$id $folder "output at the edge"]
    if {abs($level - ($stored ? $vdd : 0)) > [::aged_sense::deck::setting settle] * $vdd} {
        error [format "the lead-in %s left the output at %.4g V at the edge, not at the stored %s, in %s" \
            [::aged_sense::storage::path_text $path] $level $stored [file join $folder deck.sp]]
    }
}

# The ECSM voltage points of an output edge as shares of the supply

proc ::aged_sense::measure::ecsm_voltages {edge} {
    variable ecsm_levels
    if {$edge eq "rise"} {
        return $ecsm_levels
    }
    return [lmap level $ecsm_levels {expr {1.0 - $level}}]
}

# One confirmation: the output crosses 10% and 90% in the predicted direction, or,
# for a disable arc, the holding current ends below 1% of its value before the edge

proc ::aged_sense::measure::confirm_point {record point} {
    set share [::aged_sense::deck::setting step_share]
    dict with point {}
    set ramp [expr {[ramp $slew $input_edge] * 1e-9}]
    set in [string tolower $pin]
    set out [output_net $record]
    set step [::aged_sense::deck::number [expr {$share * $ramp}]]
    set lines [list "* $id: confirm $type $pin [::aged_sense::switch::vector_text $side] $input_edge to $output_edge"]
    lappend lines {*}[stimulus $record $point $ramp]
    if {$type eq "three_state_disable"} {
        set stopTime [expr {[::aged_sense::deck::setting start] + $ramp + [::aged_sense::deck::setting disable_window]}]
        lappend lines "delete all" "save v($in) vhold#branch"
        lappend lines "tran $step [::aged_sense::deck::number $stopTime] 0 $step"
        lappend lines "meas tran h_$id find i(vhold) at=[::aged_sense::deck::number [::aged_sense::deck::setting start]]"
        lappend lines "meas tran e_$id find i(vhold) at=[::aged_sense::deck::number [expr {$stopTime * 0.999}]]" "destroy all"
        return $lines
    }
    set stopTime [expr {[::aged_sense::deck::setting start] + $ramp + [::aged_sense::deck::setting stop]}]
    lappend lines "delete all" "save v($in) v($out)" "stop when [stop_condition $record $output_edge $ramp]"
    lappend lines "tran $step [::aged_sense::deck::number $stopTime] 0 $step"
    lappend lines "meas tran l_$id when v($out)=[crossing $output_edge 0.1] $output_edge=1"
    lappend lines "meas tran u_$id when v($out)=[crossing $output_edge 0.9] $output_edge=1" "destroy all"
    return $lines
}

# One pin capacitance point: the charge a ramped source puts on a pin

proc ::aged_sense::measure::pincap_point {record point} {
    set share [::aged_sense::deck::setting step_share]
    dict with point {}
    set ramp [expr {[ramp $slew $edge] * 1e-9}]
    set net [string tolower $pin]
    set stopTime [expr {[::aged_sense::deck::setting start] + $ramp + [::aged_sense::deck::setting pincap_window]}]
    set lines [list "* $id: $pin [::aged_sense::switch::vector_text $side] $edge"]
    lappend lines {*}[::aged_sense::deck::drive $record $pin $edge $side $ramp]
    lappend lines "alter cload = [::aged_sense::deck::number [expr {$load * 1e-12}]]"
    lappend lines "delete all" "save v$net#branch"
    lappend lines "tran [::aged_sense::deck::number [expr {$share * $ramp}]] [::aged_sense::deck::number $stopTime] 0 [::aged_sense::deck::number [expr {$share * $ramp}]]"
    lappend lines "meas tran q_$id integ v$net#branch from=0 to=[::aged_sense::deck::number [expr {[::aged_sense::deck::setting start] + $ramp / 2.0}]]"
    lappend lines "meas tran w_$id integ v$net#branch from=0 to=[::aged_sense::deck::number $stopTime]"
    lappend lines "destroy all"
    return $lines
}

# Measured values of a run log, keyed by measure name; names is the pattern of the names read.
# Any ngspice warning but a harmless one voids the run, as a failed measure does.

proc ::aged_sense::measure::read_log {file {names {[a-z][0-9]*_p[0-9]+}}} {
    set text [::aged_sense::read_text $file "run log"]
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^Warning:\s*(.*?)\s*$} $line -> warning] && ![harmless $warning]} {
            error "$file: ngspice warned '$warning', so the run is void"
        }
        if {[regexp "^($names)\\s*=\\s*(\\S+)" $line -> name value]} {
            # Tcl reads nan and inf as doubles, so those are refused by name
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$file: measure $name is '$value', not a number"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc ::aged_sense::measure::harmless {warning} {
    variable harmless
    foreach known $harmless {
        if {[string first $known $warning] >= 0} {
            return 1
        }
    }
    return 0
}

# The value of one measure, or an error naming the deck

proc ::aged_sense::measure::value {values name folder what} {
    if {![dict exists $values $name]} {
        error "measure $name ($what) failed in [file join $folder deck.sp]"
    }
    return [dict get $values $name]
}
