# Measurement lines for the control blocks, and reading them back from the run log

namespace eval ::aged_sense::measure {}

# Full length of a straight ramp whose thresholds-to-thresholds time is the index slew

proc ::aged_sense::measure::ramp {slew edge} {
    set facts [::aged_sense::kit::header_facts]
    set span [expr {[dict get $facts slew_upper_threshold_pct_$edge] - [dict get $facts slew_lower_threshold_pct_$edge]}]
    return [expr {$slew / [dict get $facts slew_derate_from_library] / $span}]
}

proc ::aged_sense::measure::crossing {edge fraction} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    return [::aged_sense::deck::number [expr {$fraction * $vdd}]]
}

# One table point: delay and transition of the output edge for one input edge
#
# point: dict with id, pin, side, input_edge, output_edge, slew, load and bound;
# bound is "ramp" (lightest load of a row), "chain" (the transition just measured
# in this deck) or the known output transition of the next lighter load.

proc ::aged_sense::measure::arc_point {record point} {
    set facts [::aged_sense::kit::header_facts]
    set vdd [dict get $facts vdd]
    set share [::aged_sense::deck::setting step_share]
    dict with point {}
    set ramp [expr {[ramp $slew $input_edge] * 1e-9}]
    set in [string tolower $pin]
    set out [string tolower [lindex [dict get $record outputs] 0]]
    set lines [list "* $id: $pin [::aged_sense::switch::vector_text $side] $input_edge to $output_edge, slew $slew, load $load"]
    lappend lines {*}[::aged_sense::deck::drive $record $pin $input_edge $side $ramp]
    lappend lines "alter cload = [::aged_sense::deck::number [expr {$load * 1e-12}]]"
    if {$bound eq "ramp"} {
        lappend lines "set tmax = [::aged_sense::deck::number [expr {$share * $ramp}]]"
    } elseif {$bound ne "chain"} {
        lappend lines "set tmax = [::aged_sense::deck::number [expr {$share * min($ramp, $bound * 1e-9)}]]"
    }
    set settle [::aged_sense::deck::setting settle]
    if {$output_edge eq "rise"} {
        set stop "v($out) > [::aged_sense::deck::number [expr {(1.0 - $settle) * $vdd}]]"
        set first [dict get $facts slew_lower_threshold_pct_rise]
        set second [dict get $facts slew_upper_threshold_pct_rise]
    } else {
        set stop "v($out) < [::aged_sense::deck::number [expr {$settle * $vdd}]]"
        set first [dict get $facts slew_upper_threshold_pct_fall]
        set second [dict get $facts slew_lower_threshold_pct_fall]
    }
    set stopTime [expr {[::aged_sense::deck::setting start] + $ramp + [::aged_sense::deck::setting stop]}]
    lappend lines "delete all" "save v($in) v($out)" "stop when $stop"
    lappend lines "tran \$tmax [::aged_sense::deck::number $stopTime] 0 \$tmax"
    lappend lines "meas tran d_$id trig v($in) val=[crossing $input_edge [dict get $facts input_threshold_pct_$input_edge]] $input_edge=1 targ v($out) val=[crossing $output_edge [dict get $facts output_threshold_pct_$output_edge]] $output_edge=1"
    lappend lines "meas tran t_$id trig v($out) val=[crossing $output_edge $first] $output_edge=1 targ v($out) val=[crossing $output_edge $second] $output_edge=1"

    # Step bound for the next, heavier load of the row
    lappend lines "let bound = [::aged_sense::deck::number $ramp]" "if t_$id < bound" "let bound = t_$id" "end"
    lappend lines "let step = bound * [::aged_sense::deck::number $share]" "set tmax = \$&step" "destroy all"
    return $lines
}

# One pin capacitance point: the charge a ramped source puts on an input

proc ::aged_sense::measure::pincap_point {record point} {
    set share [::aged_sense::deck::setting step_share]
    dict with point {}
    set ramp [expr {[ramp $slew $edge] * 1e-9}]
    set net [string tolower $pin]
    set stopTime [expr {[::aged_sense::deck::setting start] + $ramp + [::aged_sense::deck::setting stop] / 10.0}]
    set lines [list "* $id: $pin [::aged_sense::switch::vector_text $side] $edge"]
    lappend lines {*}[::aged_sense::deck::drive $record $pin $edge $side $ramp]
    lappend lines "alter cload = [::aged_sense::deck::number [expr {$load * 1e-12}]]"
    lappend lines "delete all" "save v$net#branch"
    lappend lines "tran [::aged_sense::deck::number [expr {$share * $ramp}]] [::aged_sense::deck::number $stopTime] 0 [::aged_sense::deck::number [expr {$share * $ramp}]]"
    lappend lines "meas tran q_$id integ v$net#branch from=0 to=[::aged_sense::deck::number $stopTime]"
    lappend lines "destroy all"
    return $lines
}

# Measured values of a run log, keyed by measure name

proc ::aged_sense::measure::read_log {file} {
    if {![file readable $file]} {
        error "run log not found: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z]_p[0-9]+)\s*=\s*(\S+)} $line -> name value]} {
            # Tcl reads nan and inf as doubles, so those are refused by name
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$file: measure $name is '$value', not a number"
            }
            dict set values $name $value
        }
    }
    return $values
}

# The value of one measure, or an error naming the deck

proc ::aged_sense::measure::value {values name folder what} {
    if {![dict exists $values $name]} {
        error "measure $name ($what) failed in [file join $folder deck.sp]"
    }
    return [dict get $values $name]
}
