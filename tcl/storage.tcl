# Storage in the switch-level analysis: charge on isolated nets, the state graph and the form finder

namespace eval ::aged_sense::storage {
    variable limits {
        states 4096
    }
}

proc ::aged_sense::storage::limit {name} {
    variable limits
    return [dict get $limits $name]
}

# Whether a device conducts for a gate value: 1, 0, or X where the gate is X

proc ::aged_sense::storage::conducts {kind gate} {
    if {$gate eq "X"} {
        return X
    }
    if {$gate ni {0 1}} {
        error "a gate at '$gate' is neither 0, 1 nor X"
    }
    return [expr {($kind eq "nmos") == ($gate == 1)}]
}

# Nets joined to a net through the given edges; rails end a walk and are returned apart

proc ::aged_sense::storage::cluster {net edges rails} {
    set seen [list $net]
    set reached {}
    set frontier [list $net]
    while {[llength $frontier] > 0} {
        set next {}
        foreach from $frontier {
            foreach to [dict get $edges $from] {
                if {$to in $rails} {
                    if {$to ni $reached} {
                        lappend reached $to
                    }
                } elseif {$to ni $seen} {
                    lappend seen $to
                    lappend next $to
                }
            }
        }
        set frontier $next
    }
    return [list $seen $reached]
}

# New values of a component's nets from the values of its gates and the charge its nets hold
#
# A net joined to one rail by conducting devices takes its value, and X where it is joined to
# both. A net that no conducting path joins to a rail keeps its charge, shared with the nets it
# is joined to: their common value, or X where they disagree, the charge of nets that drive a
# gate or leave the cell outweighing that of the nodes inside a stack. A device whose gate is X
# may conduct, so a value holds only where it holds whether such a device conducts or not.

proc ::aged_sense::storage::component_values {component values large} {
    set power [::aged_sense::kit::get power]
    set ground [::aged_sense::kit::get ground]
    set rails [list $power $ground]
    set sure [dict create]
    set maybe [dict create]
    foreach net [concat [dict get $component nets] $rails] {
        dict set sure $net {}
        dict set maybe $net {}
    }
    foreach device [dict get $component devices] {
        set on [conducts [dict get $device kind] [dict get $values [dict get $device gate]]]
        if {$on eq "0"} {
            continue
        }
        lassign [list [dict get $device drain] [dict get $device source]] a b
        dict lappend maybe $a $b
        dict lappend maybe $b $a
        if {$on eq "1"} {
            dict lappend sure $a $b
            dict lappend sure $b $a
        }
    }
    set result [dict create]
    foreach net [dict get $component nets] {
        set value [cluster_value [cluster $net $sure $rails] $values $large]
        if {[cluster_value [cluster $net $maybe $rails] $values $large] ne $value} {
            set value X
        }
        dict set result $net $value
    }
    return $result
}

# The value of joined nets: that of the one rail they reach, X for both, or else their charge

proc ::aged_sense::storage::cluster_value {joined values large} {
    lassign $joined nets rails
    if {[llength $rails] == 2} {
        return X
    }
    if {[llength $rails] == 1} {
        return [expr {[lindex $rails 0] eq [::aged_sense::kit::get power] ? 1 : 0}]
    }
    set holders [lmap net $nets {if {$net ni $large} continue; set net}]
    if {[llength $holders] == 0} {
        set holders $nets
    }
    set charges [lsort -unique [lmap net $holders {dict get $values $net}]]
    return [expr {[llength $charges] == 1 ? [lindex $charges 0] : "X"}]
}

# The parts of a cell for settling: its loop-free components in order, and the rest, which hold
# the storage loops and what they drive

proc ::aged_sense::storage::parts {record} {
    lassign [::aged_sense::switch::order $record [::aged_sense::switch::channel_components $record]] ordered looped
    set nets {}
    foreach component [concat $ordered $looped] {
        lappend nets {*}[dict get $component nets]
    }
    set large [concat [dict get $record outputs] [lmap device [dict get $record devices] {dict get $device gate}]]
    set storage {}
    foreach component $looped {
        foreach net [dict get $component nets] {
            if {$net in $large} {
                lappend storage $net
            }
        }
    }
    return [dict create ordered $ordered looped $looped nets $nets storage $storage large [lsort -unique $large]]
}

# Net values after the inputs take a vector: the loop-free fan-out of the inputs settles first,
# then the loops, evaluated in turn until no net changes; a cell that has not settled after as
# many rounds as it has nets is refused

proc ::aged_sense::storage::settle {record parts values vector} {
    set values [dict merge $values $vector]
    foreach component [dict get $parts ordered] {
        set values [dict merge $values [component_values $component $values [dict get $parts large]]]
    }
    set rounds 0
    while 1 {
        set changed 0
        foreach component [dict get $parts looped] {
            set new [component_values $component $values [dict get $parts large]]
            dict for {net value} $new {
                if {[dict get $values $net] ne $value} {
                    set changed 1
                }
            }
            set values [dict merge $values $new]
        }
        if {!$changed} {
            return $values
        }
        if {[incr rounds] > [llength [dict get $parts nets]]} {
            error "[dict get $record name] does not settle within [llength [dict get $parts nets]] rounds after the inputs take [::aged_sense::switch::vector_text $vector]"
        }
    }
}

# Values at power-up: every net X, the rails at their levels

proc ::aged_sense::storage::power_up {parts} {
    set values [dict create [::aged_sense::kit::get power] 1 [::aged_sense::kit::get ground] 0]
    foreach net [dict get $parts nets] {
        dict set values $net X
    }
    return $values
}

# The state graph: every state that single-input changes reach from power-up under each input
# vector. A state is {vector values}; its key lists the inputs and every net's value.
#
# Returns a dict: states (key to {vector values}), edges (key to list of {pin key}), paths (key
# to {first vector, then {pin value} changes} that reaches it first), order (keys in the order
# found).

proc ::aged_sense::storage::graph {record parts} {
    set inputs [dict get $record inputs]
    set nets [dict get $parts nets]
    set states [dict create]
    set edges [dict create]
    set paths [dict create]
    set order {}
    set queue {}
    foreach vector [::aged_sense::switch::vectors $inputs] {
        set values [settle $record $parts [power_up $parts] $vector]
        set key [state_key $inputs $nets $vector $values]
        if {![dict exists $states $key]} {
            dict set states $key [list $vector $values]
            dict set paths $key [list $vector]
            lappend order $key
            lappend queue $key
        }
    }
    while {[llength $queue] > 0} {
        set queue [lassign $queue key]
        lassign [dict get $states $key] vector values
        dict set edges $key {}
        foreach pin $inputs {
            set next [dict replace $vector $pin [expr {1 - [dict get $vector $pin]}]]
            set nextValues [settle $record $parts $values $next]
            set nextKey [state_key $inputs $nets $next $nextValues]
            dict lappend edges $key [list $pin $nextKey]
            if {![dict exists $states $nextKey]} {
                if {[dict size $states] >= [limit states]} {
                    error "[dict get $record name]: its state graph grows past [limit states] states"
                }
                dict set states $nextKey [list $next $nextValues]
                dict set paths $nextKey [concat [dict get $paths $key] [list [list $pin [dict get $next $pin]]]]
                lappend order $nextKey
                lappend queue $nextKey
            }
        }
    }
    return [dict create states $states edges $edges paths $paths order $order]
}

proc ::aged_sense::storage::state_key {inputs nets vector values} {
    set parts [lmap pin $inputs {dict get $vector $pin}]
    lappend parts |
    foreach net $nets {
        lappend parts [dict get $values $net]
    }
    return [join $parts ""]
}

# A path as text: the first vector, then each change

proc ::aged_sense::storage::path_text {path} {
    set changes [lmap change [lrange $path 1 end] {join $change =}]
    set text [::aged_sense::switch::vector_text [lindex $path 0]]
    if {[llength $changes] > 0} {
        append text " then " [join $changes ", "]
    }
    return $text
}

# The states whose storage nets all hold 0 or 1

proc ::aged_sense::storage::known_states {graph parts} {
    set known {}
    foreach key [dict get $graph order] {
        lassign [dict get $graph states $key] vector values
        set unknown 0
        foreach net [dict get $parts storage] {
            if {[dict get $values $net] eq "X"} {
                set unknown 1
                break
            }
        }
        if {!$unknown} {
            lappend known $key
        }
    }
    return $known
}

# Every change out of a known state: {from pin edge to before after}, before and after being
# the output's values

proc ::aged_sense::storage::changes {graph known output} {
    set result {}
    foreach key $known {
        set before [dict get [lindex [dict get $graph states $key] 1] $output]
        foreach edge [dict get $graph edges $key] {
            lassign $edge pin next
            lassign [dict get $graph states $next] vector values
            lappend result [dict create from $key pin $pin edge [expr {[dict get $vector $pin] ? "rise" : "fall"}] \
                to $next before $before after [dict get $values $output]]
        }
    }
    return $result
}

# The state graph as text, for a cell that fits no form

proc ::aged_sense::storage::graph_text {graph known output} {
    set lines {}
    foreach change [changes $graph $known $output] {
        set vector [lindex [dict get $graph states [dict get $change from]] 0]
        lappend lines "[::aged_sense::switch::vector_text $vector] $output=[dict get $change before]: [dict get $change pin] [dict get $change edge] gives $output=[dict get $change after]"
    }
    return $lines
}

# A function of some inputs from observed {vector value} pairs: the sum of prime implicants, or
# nothing where two observations disagree or a vector of those inputs was never seen

proc ::aged_sense::storage::observed_function {inputs observations} {
    set table [dict create]
    foreach observation $observations {
        lassign $observation vector value
        set code [::aged_sense::switch::vector_code $inputs [dict filter $vector key {*}$inputs]]
        if {[dict exists $table $code] && [dict get $table $code] ne $value} {
            return ""
        }
        dict set table $code $value
    }
    set values {}
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        if {![dict exists $table $code]} {
            return ""
        }
        lappend values [dict get $table $code]
    }
    return [::aged_sense::switch::sop $inputs $values 1]
}

# Inputs that force the output whatever the others do: {pin level value} for each, where the
# output is value in every known state with the pin at level, and the other value in some state
# with it at the other level

proc ::aged_sense::storage::forcing {graph known inputs output} {
    set found {}
    foreach pin $inputs {
        foreach level {0 1} {
            set at {}
            set away {}
            foreach key $known {
                lassign [dict get $graph states $key] vector values
                if {[dict get $vector $pin] == $level} {
                    lappend at [dict get $values $output]
                } else {
                    lappend away [dict get $values $output]
                }
            }
            set at [lsort -unique $at]
            if {[llength $at] == 1 && [expr {1 - [lindex $at 0]}] in $away} {
                lappend found [list $pin $level [lindex $at 0]]
            }
        }
    }
    return $found
}

# The Liberty form of a cell's state graph: a dict with kind ff (clock, edge, next_state, clear,
# preset) or latch (enable, level, data_in), or nothing where the graph fits neither

proc ::aged_sense::storage::fit {graph known inputs output} {
    set forcing [forcing $graph $known $inputs $output]
    set forced [lmap entry $forcing {lindex $entry 0}]
    set free [lmap key $known {
        set vector [lindex [dict get $graph states $key] 0]
        set active 0
        foreach entry $forcing {
            lassign $entry pin level
            if {[dict get $vector $pin] == $level} {
                set active 1
            }
        }
        if {$active} continue
        set key
    }]
    set moves [lmap change [changes $graph $free $output] {
        if {[dict get $change to] ni $free} continue
        set change
    }]
    set candidates [lmap pin $inputs {if {$pin in $forced} continue; set pin}]
    set clear ""
    set preset ""
    foreach entry $forcing {
        lassign $entry pin level value
        set literal [expr {$level ? $pin : "!$pin"}]
        if {$value == 0} {
            set clear $literal
        } else {
            set preset $literal
        }
    }

    # Flip-flop: the output moves only on one edge of the clock, to a function of the others
    foreach clock $candidates {
        set data [lmap pin $candidates {if {$pin eq $clock} continue; set pin}]
        foreach edge {rise fall} {
            set fits 1
            set captured {}
            foreach change $moves {
                set vector [lindex [dict get $graph states [dict get $change to]] 0]
                if {[dict get $change pin] eq $clock && [dict get $change edge] eq $edge} {
                    lappend captured [list $vector [dict get $change after]]
                } elseif {[dict get $change before] ne [dict get $change after]} {
                    set fits 0
                    break
                }
            }
            if {!$fits || [llength $captured] == 0} {
                continue
            }
            set next [observed_function $data $captured]
            if {$next ne "" && [lsort -unique [lmap entry $captured {lindex $entry 1}]] eq {0 1}} {
                return [dict create kind ff clock $clock edge $edge next_state $next clear $clear preset $preset]
            }
        }
    }

    # Latch: the output follows a function of the others while the enable sits at one level and
    # holds at the other
    foreach enable $candidates {
        set data [lmap pin $candidates {if {$pin eq $enable} continue; set pin}]
        foreach level {1 0} {
            set open {}
            foreach key $free {
                lassign [dict get $graph states $key] vector values
                if {[dict get $vector $enable] == $level} {
                    lappend open [list $vector [dict get $values $output]]
                }
            }
            set holds 1
            foreach change $moves {
                set vector [lindex [dict get $graph states [dict get $change to]] 0]
                if {[dict get $vector $enable] != $level && [dict get $change before] ne [dict get $change after]} {
                    set holds 0
                    break
                }
            }
            set follows [observed_function $data $open]
            if {$holds && $follows ne "" && [lsort -unique [lmap entry $open {lindex $entry 1}]] eq {0 1}} {
                return [dict create kind latch enable $enable level $level data_in $follows clear $clear preset $preset]
            }
        }
    }
    return {}
}

# The shortest path from power-up to a known state with the given vector and output value

proc ::aged_sense::storage::lead {graph known output vector value} {
    set best ""
    foreach key $known {
        lassign [dict get $graph states $key] stateVector values
        if {$stateVector eq $vector && [dict get $values $output] eq $value} {
            set path [dict get $graph paths $key]
            if {$best eq "" || [llength $path] < [llength $best]} {
                set best $path
            }
        }
    }
    if {$best eq ""} {
        error "no known state has [::aged_sense::switch::vector_text $vector] with $output=$value"
    }
    return $best
}

# Arcs of a form: a state of an edge-triggered or asynchronous arc also holds the stored value
# before its edge and the lead-in that reaches it from power-up

proc ::aged_sense::storage::arcs {graph known inputs output form} {
    set moving [lmap change [changes $graph $known $output] {
        if {[dict get $change to] ni $known || [dict get $change before] eq [dict get $change after]} continue
        set change
    }]
    set kinds [dict create]
    foreach change $moving {
        set pin [dict get $change pin]
        set vector [lindex [dict get $graph states [dict get $change from]] 0]
        set inputEdge [dict get $change edge]
        set outputEdge [expr {[dict get $change after] ? "rise" : "fall"}]
        # The timing type follows the edge that moved the output, not the form
        if {$pin eq [string trimleft [dict get $form clear] !]} {
            set type clear
        } elseif {$pin eq [string trimleft [dict get $form preset] !]} {
            set type preset
        } elseif {$pin eq [dict get $form [expr {[dict get $form kind] eq "ff" ? "clock" : "enable"}]]} {
            set type [expr {$inputEdge eq "rise" ? "rising_edge" : "falling_edge"}]
        } elseif {[dict get $form kind] eq "latch"} {
            set type combinational
        } else {
            error "$pin $inputEdge moves $output outside the clock's edge in a flip-flop"
        }
        set side [dict remove $vector $pin]
        set id [list $pin $type [::aged_sense::switch::vector_text $side] $outputEdge]
        if {[dict exists $kinds $id]} {
            continue
        }
        set state [dict create side $side sense [::aged_sense::switch::edge_sense $inputEdge $outputEdge] \
            edges [list [list $inputEdge $outputEdge]]]
        if {$type ne "combinational"} {
            dict set state stored [dict get $change before]
            dict set state lead [lead $graph $known $output $vector [dict get $change before]]
        }
        dict set kinds $id $state
    }

    # One arc per pin and type; a data arc of a latch joins its two edges in one state
    set arcs {}
    foreach pin $inputs {
        foreach type {combinational rising_edge falling_edge clear preset} {
            set states {}
            dict for {id state} $kinds {
                lassign $id statePin stateType
                if {$statePin ne $pin || $stateType ne $type} {
                    continue
                }
                set at [lsearch -exact [lmap existing $states {dict get $existing side}] [dict get $state side]]
                if {$type eq "combinational" && $at >= 0} {
                    set existing [lindex $states $at]
                    dict lappend existing edges {*}[dict get $state edges]
                    lset states $at $existing
                } else {
                    lappend states $state
                }
            }
            if {[llength $states] == 0} {
                continue
            }
            set senses [lsort -unique [lmap state $states {dict get $state sense}]]
            set sense [expr {$type in {rising_edge falling_edge} || [llength $senses] > 1 ? "non_unate" : [lindex $senses 0]}]
            lappend arcs [dict create pin $pin output $output type $type sense $sense states $states]
        }
    }
    return $arcs
}

# Form, function and arcs of a cell that holds state
#
# A cell whose storage nets stay X from power-up under every sequence of the search, or whose
# storage nets go back to X after a change from a known state, is refused with a sequence that
# shows it; so is a cell that fits neither form, with its state graph.

proc ::aged_sense::storage::analyse {record} {
    set name [dict get $record name]
    set inputs [dict get $record inputs]
    set outputs [dict get $record outputs]
    if {[llength $outputs] != 1} {
        error "$name: a cell that holds state is read with one output, not [llength $outputs] ([join $outputs " "])"
    }
    set output [lindex $outputs 0]
    set parts [parts $record]
    set graph [graph $record $parts]
    set known [known_states $graph $parts]
    if {[llength $known] == 0} {
        set deepest [lindex [dict get $graph order] end]
        error "$name never leaves X: its storage nets stay X under every sequence of single-input changes from power-up ([dict size [dict get $graph states]] states), the longest being [path_text [dict get $graph paths $deepest]]"
    }
    foreach change [changes $graph $known $output] {
        if {[dict get $change to] ni $known} {
            set path [dict get $graph paths [dict get $change from]]
            lappend path [list [dict get $change pin] [expr {[dict get $change edge] eq "rise"}]]
            error "$name: a storage net goes back to X after [path_text $path]"
        }
    }
    set form [fit $graph $known $inputs $output]
    if {[dict size $form] == 0} {
        set lines [graph_text $graph $known $output]
        ::aged_sense::write_file [::aged_sense::build_path arcs $name.graph] "[join $lines \n]\n"
        error "$name fits neither an ff nor a latch form; its state graph ([llength $lines] changes) is in [::aged_sense::build_path arcs $name.graph]:\n    [join [lrange $lines 0 11] "\n    "]"
    }
    return [dict create cell $name inputs $inputs outputs $outputs truth {} functions [dict create $output IQ] \
        three_state {} form $form arcs [arcs $graph $known $inputs $output $form]]
}

# The Liberty group of a form: its name, arguments and attributes

proc ::aged_sense::storage::liberty_group {form} {
    if {[dict get $form kind] eq "ff"} {
        set attributes [list clocked_on [expr {[dict get $form edge] eq "rise" ? [dict get $form clock] : "![dict get $form clock]"}] \
            next_state [dict get $form next_state]]
    } else {
        set attributes [list enable [expr {[dict get $form level] ? [dict get $form enable] : "![dict get $form enable]"}] \
            data_in [dict get $form data_in]]
    }
    foreach name {clear preset} {
        if {[dict get $form $name] ne ""} {
            lappend attributes $name [dict get $form $name]
        }
    }
    return [list [dict get $form kind] {IQ IQ_N} $attributes]
}

# A walk through every change out of every known state, for the confirming transient: the path
# to the first known state, then each change not yet taken, going the shortest way to the
# nearest state that still has one. States that differ only in the charge inside a stack are one
# state here. Returns {first vector} followed by {pin value output} steps, output being the value
# that the switch-level analysis gives after the change, or X before the first known state.

proc ::aged_sense::storage::walk {graph parts known output} {
    set inputs [lsort [dict keys [lindex [dict get $graph states [lindex $known 0]] 0]]]
    set identity [dict create]
    set outputs [dict create]
    foreach key $known {
        lassign [dict get $graph states $key] vector values
        set id [state_key $inputs [dict get $parts storage] $vector $values]
        dict set identity $key $id
        dict set outputs $id [list $vector [dict get $values $output]]
    }
    set edges [dict create]
    foreach key $known {
        set id [dict get $identity $key]
        foreach edge [dict get $graph edges $key] {
            lassign $edge pin next
            set entry [list $pin [dict get $identity $next]]
            if {![dict exists $edges $id] || $entry ni [dict get $edges $id]} {
                dict lappend edges $id $entry
            }
        }
    }

    set start [lindex $known 0]
    set path [dict get $graph paths $start]
    set steps [list [lindex $path 0]]
    foreach change [lrange $path 1 end-1] {
        lappend steps [concat $change X]
    }
    set here [dict get $identity $start]
    if {[llength $path] > 1} {
        lappend steps [concat [lindex $path end] [lindex [dict get $outputs $here] 1]]
    }
    set left $edges
    while 1 {
        if {[llength [dict get $left $here]] > 0} {
            set route [list [lindex [dict get $left $here] 0]]
        } else {
            set route [route $edges $left $here]
            if {[llength $route] == 0} {
                break
            }
        }
        foreach edge $route {
            lassign $edge pin next
            set remaining [dict get $left $here]
            set at [lsearch -exact $remaining $edge]
            if {$at >= 0} {
                dict set left $here [lreplace $remaining $at $at]
            }
            lassign [dict get $outputs $next] vector value
            lappend steps [list $pin [dict get $vector $pin] $value]
            set here $next
        }
    }
    return $steps
}

# The shortest route to a state that still has a change not taken, or nothing

proc ::aged_sense::storage::route {edges left from} {
    set before [dict create $from {}]
    set frontier [list $from]
    while {[llength $frontier] > 0} {
        set next {}
        foreach id $frontier {
            foreach edge [dict get $edges $id] {
                set to [lindex $edge 1]
                if {[dict exists $before $to]} {
                    continue
                }
                dict set before $to [concat [dict get $before $id] [list $edge]]
                if {[llength [dict get $left $to]] > 0} {
                    return [dict get $before $to]
                }
                lappend next $to
            }
        }
        set frontier $next
    }
    return {}
}

# The confirming walk of a cell from its netlist record

proc ::aged_sense::storage::walk_steps {record output} {
    set parts [parts $record]
    set graph [graph $record $parts]
    return [walk $graph $parts [known_states $graph $parts] [lsearch -inline -nocase [dict get $record outputs] $output]]
}
