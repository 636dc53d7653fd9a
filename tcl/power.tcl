# Power: leakage per input vector, and internal energy of arcs and input pins

namespace eval ::aged_sense::power {
    # The energy bound of the convergence test, in pJ
    variable convergence_floor 0.001
    # Leakage is taken at a gmin of 1e-15 S. ngspice's default of 1e-12 S across every junction
    # adds pA of current, as much as the leakage itself or more (mux2i_1 with every input low after
    # 10 years: 5.6 pA at 1e-12 S against 0.19 pA at 1e-15 S).
    variable leakage_gmin 1e-15
}

# Input vectors of a cell's leakage points, each {vector rail level}: a vector that leaves an
# output in high impedance is measured twice, with the output held at 0 V and at the supply, and
# another carries the level its first output is driven to

proc ::aged_sense::power::leakage_vectors {arcRecord} {
    set vdd [expr {double([dict get [::aged_sense::kit::header_facts] vdd])}]
    set points {}
    set index 0
    foreach vector [::aged_sense::switch::vectors [dict get $arcRecord inputs]] {
        set values [lmap table [dict values [dict get $arcRecord truth]] {lindex $table $index}]
        if {"Z" in $values} {
            lappend points [list $vector 0 ""] [list $vector $vdd ""]
        } else {
            lappend points [list $vector "" [expr {[lindex $values 0] ? $vdd : 0}]]
        }
        incr index
    }
    return $points
}

# Control lines that set the pull of a three-state deck: on to a rail from the start, or off;
# the holding source stays off

proc ::aged_sense::power::pull {record rail {release ""}} {
    if {![dict get $record three_state]} {
        if {$rail ne ""} {
            error "[dict get $record name] has no three-state output to hold"
        }
        return {}
    }
    set to [expr {$rail eq "" ? 0 : ($release eq "" ? 1 : 0)}]
    set from [expr {$rail eq "" ? 0 : 1}]
    set at [expr {$release eq "" ? 1 : $release}]
    set level [expr {$rail eq "" ? 0 : $rail}]
    return [list "alter @vpullrail\[pulse\] = \[ [::aged_sense::deck::number $level] [::aged_sense::deck::number $level] 0 1p 1p 1 2 \]" \
        "alter @vpullcontrol\[pulse\] = \[ $from $to [::aged_sense::deck::number $at] 1p 1p 1 2 \]" \
        "alter @vholdcontrol\[pulse\] = \[ 0 0 0 1p 1p 1 2 \]"]
}

# The control line that sets the gmin of the leakage points, before the first of them

proc ::aged_sense::power::leakage_option {} {
    variable leakage_gmin
    return "option gmin=$leakage_gmin"
}

# One leakage point: the inputs held at a vector, an operating point, and the current of VPWR
#
# A three-state deck's pull and holding source stay joined to the output through their open
# switches, whose 1e12 Ohm would carry pA from a driven output, as much as its leakage. Both
# therefore sit at the output's own level: the rail it is held at, or the level it is driven to.

proc ::aged_sense::power::leakage_point {record id vector rail {level ""}} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set lines [list "* $id: leakage [::aged_sense::switch::vector_text $vector][expr {$rail eq "" ? "" : ", output held at $rail V"}]"]
    dict for {pin high} $vector {
        set value [::aged_sense::deck::number [expr {$high ? $vdd : 0}]]
        lappend lines "alter @v[string tolower $pin]\[pulse\] = \[ $value $value 0 1p 1p 1 2 \]"
    }
    if {[dict get $record three_state]} {
        set at [::aged_sense::deck::number [expr {$rail ne "" ? $rail : $level}]]
        set on [expr {$rail ne ""}]
        lappend lines "alter @vpullrail\[pulse\] = \[ $at $at 0 1p 1p 1 2 \]" "alter @vpullcontrol\[pulse\] = \[ $on $on 0 1p 1p 1 2 \]" \
            "alter @vholdcontrol\[pulse\] = \[ 0 0 0 1p 1p 1 2 \]" "alter vhold = $at"
    } elseif {$rail ne ""} {
        error "[dict get $record name] has no three-state output to hold"
    }
    lappend lines "op" "let l_$id = vpower#branch" "print l_$id" "destroy all"
    return $lines
}

# One input-pin point: the pin ramps in a side state that holds the output, and the charge drawn
# from VPWR is integrated over the ramp and the settling window after it

proc ::aged_sense::power::input_point {record point} {
    set share [::aged_sense::deck::setting step_share]
    dict with point {}
    set ramp [expr {[::aged_sense::measure::ramp $slew $edge] * 1e-9}]
    set stop [::aged_sense::deck::number [expr {[::aged_sense::deck::setting start] + $ramp + [::aged_sense::deck::setting pincap_window]}]]
    set step [::aged_sense::deck::number [expr {$share * $ramp}]]
    set lines [list "* $id: input energy $pin [::aged_sense::switch::vector_text $side] $edge, slew $slew"]
    lappend lines {*}[::aged_sense::deck::drive $record $pin $edge $side $ramp]
    lappend lines "alter cload = [::aged_sense::deck::number [expr {$load * 1e-12}]]" {*}[pull $record ""]
    lappend lines "delete all" "save vpower#branch" "tran $step $stop 0 $step"
    lappend lines "meas tran q_$id integ vpower#branch from=0 to=$stop" "let s_$id = vecmax(time)" "print s_$id" "destroy all"
    return $lines
}

# The lines that measure the energy of a table transient, after it: the charge from VPWR from the
# transient's start, or from a sequential point's edge, up to its end, and the output's rise over
# the same window

proc ::aged_sense::power::energy_measures {id out {from 0}} {
    if {$from == 0} {
        return [list "meas tran q_$id integ vpower#branch from=0 to=\$&s_$id" \
            "let w_$id = v($out)\[length(v($out))-1\] - v($out)\[0\]" "print w_$id"]
    }
    return [list "meas tran q_$id integ vpower#branch from=$from to=\$&s_$id" "meas tran a_$id find v($out) at=$from" \
        "let w_$id = v($out)\[length(v($out))-1\] - a_$id" "print w_$id"]
}

# The leakage power of a vector, in W, from a cell's leakage results

proc ::aged_sense::power::leakage_of {leakage vector} {
    set text [::aged_sense::switch::vector_text $vector]
    if {![dict exists $leakage $text]} {
        error "no leakage measured for the vector $text"
    }
    return [dict get $leakage $text]
}

# Internal energy in pJ: the energy drawn from VPWR over the window, less the leakage over it
# and, where the output rises, the charge the load took from VPWR, C_load VDD times the output's
# rise, which is C_load VDD^2 once the output has settled
#
# charge: the integral of VPWR's branch current in C, negative when VPWR delivers; window: s;
# leakage: W; load: pF; swing: the output's rise over the window in V

proc ::aged_sense::power::internal_energy {charge window leakage load swing rising} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set energy [expr {-$charge * $vdd - $leakage * $window}]
    if {$rising} {
        set energy [expr {$energy - $load * 1e-12 * $vdd * $swing}]
    }
    return [expr {$energy * 1e12}]
}

# The vector before and after an input edge in a side state

proc ::aged_sense::power::edge_vectors {inputs side pin edge} {
    set before [dict create]
    set after [dict create]
    foreach input $inputs {
        if {$input eq $pin} {
            dict set before $input [expr {$edge eq "rise" ? 0 : 1}]
            dict set after $input [expr {$edge eq "rise" ? 1 : 0}]
        } else {
            dict set before $input [dict get $side $input]
            dict set after $input [dict get $side $input]
        }
    }
    return [list $before $after]
}

# The leakage over an edge's window: the mean of the vectors before and after it

proc ::aged_sense::power::edge_leakage {leakage inputs side pin edge} {
    lassign [edge_vectors $inputs $side $pin $edge] before after
    return [expr {([leakage_of $leakage $before] + [leakage_of $leakage $after]) / 2.0}]
}

# Side states of an input in which toggling it leaves every output as it was

proc ::aged_sense::power::holding_states {arcRecord pin} {
    set inputs [dict get $arcRecord inputs]
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set states {}
    foreach side [::aged_sense::switch::vectors $others] {
        set still 1
        foreach edge {rise fall} {
            lassign [edge_vectors $inputs $side $pin $edge] before after
            dict for {output table} [dict get $arcRecord truth] {
                set a [lindex $table [::aged_sense::switch::vector_code $inputs $before]]
                set b [lindex $table [::aged_sense::switch::vector_code $inputs $after]]
                if {$a ne $b} {
                    set still 0
                }
            }
        }
        if {$still} {
            lappend states $side
        }
    }
    return $states
}

# Mean, least and greatest leakage of a cell, each with its vector; leakage: vector text to W

proc ::aged_sense::power::summary {leakage} {
    if {[dict size $leakage] == 0} {
        error "no leakage to sum up"
    }
    set least {}
    set greatest {}
    set total 0.0
    dict for {vector value} $leakage {
        set total [expr {$total + $value}]
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $vector $value]
        }
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list $vector $value]
        }
    }
    return [dict create mean [expr {$total / [dict size $leakage]}] least $least greatest $greatest]
}

# One energy point of a three-state arc: only the load on the output, which starts at its rail,
# held there by the pull until just before the ramp where the driver is off at the start
#
# point: as a table point, with bound the arc's transition at the point in ns

proc ::aged_sense::power::three_state_point {record point} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set share [::aged_sense::deck::setting step_share]
    dict with point {}
    set ramp [expr {[::aged_sense::measure::ramp $slew $input_edge] * 1e-9}]
    set out [::aged_sense::measure::output_net $record]
    set lines [list "* $id: energy $type $pin [::aged_sense::switch::vector_text $side] $input_edge to $output_edge, slew $slew, load $load"]
    lappend lines {*}[::aged_sense::deck::drive $record $pin $input_edge $side $ramp]
    lappend lines "alter cload = [::aged_sense::deck::number [expr {$load * 1e-12}]]"
    set stop {}
    if {$type eq "three_state_enable"} {
        set rail [expr {$output_edge eq "rise" ? 0 : $vdd}]
        lappend lines {*}[pull $record $rail [expr {[::aged_sense::deck::setting start] / 2.0}]]
        set stop [list "stop when [::aged_sense::measure::stop_condition $record $output_edge $ramp]"]
    } else {
        lappend lines {*}[pull $record ""]
    }
    set step [::aged_sense::deck::number [expr {$share * min($ramp, $bound * 1e-9)}]]
    lappend lines "delete all" "save v($out) vpower#branch" {*}$stop
    lappend lines "tran $step [::aged_sense::deck::number [::aged_sense::measure::end_time $point]] 0 $step"
    lappend lines "let s_$id = vecmax(time)" "print s_$id" {*}[energy_measures $id $out] "destroy all"
    return $lines
}

# The charge, output swing and window of each energy point of a run log

proc ::aged_sense::power::read_energies {run what} {
    lassign $run folder ids
    set values [::aged_sense::measure::read_log [file join $folder run.log]]
    set results {}
    foreach {id point} $ids {
        dict set point charge [::aged_sense::measure::value $values q_$id $folder "charge drawn from VPWR, $what $id"]
        dict set point swing [::aged_sense::measure::value $values w_$id $folder "output swing, $what $id"]
        dict set point window [::aged_sense::measure::value $values s_$id $folder "end of the transient, $what $id"]
        lappend results $point
    }
    return $results
}
