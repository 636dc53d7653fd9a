# Switch-level analysis: partition, evaluation, function and arcs

namespace eval ::aged_sense::switch {}

# Port roles

proc ::aged_sense::switch::port_roles {record} {
    set supplies [::aged_sense::kit::supplies]
    set channel {}
    set gates {}
    foreach device [dict get $record devices] {
        lappend channel [dict get $device drain] [dict get $device source]
        lappend gates [dict get $device gate]
    }
    set inputs {}
    set outputs {}
    foreach port [dict get $record ports] {
        if {$port in $supplies} {
            continue
        }
        if {$port in $channel} {
            lappend outputs $port
        } elseif {$port in $gates} {
            lappend inputs $port
        } else {
            error "[dict get $record name]: port $port is connected to no device"
        }
    }
    foreach supply $supplies {
        if {$supply ni [dict get $record ports]} {
            error "[dict get $record name]: supply port $supply is missing"
        }
    }
    if {[llength $outputs] == 0} {
        error "[dict get $record name]: no output port"
    }
    return [dict create inputs $inputs outputs $outputs]
}

# Channel-connected components in the order of their gate dependencies

proc ::aged_sense::switch::components {record} {
    lassign [order $record [channel_components $record]] ordered stuck
    if {[llength $stuck] > 0} {
        set nets [lmap component $stuck {join [dict get $component nets] ","}]
        error "[dict get $record name]: its components form a loop or read a net that nothing drives (components at nets [join $nets "; "])"
    }
    return $ordered
}

# Whether a cell's components form a loop through their gates, which holds state

proc ::aged_sense::switch::has_loop {record} {
    set components [channel_components $record]
    lassign [order $record $components] ordered stuck
    if {[llength $stuck] == 0} {
        return 0
    }
    set driven [dict get [port_roles $record] inputs]
    lappend driven [::aged_sense::kit::get power] [::aged_sense::kit::get ground]
    foreach component $components {
        lappend driven {*}[dict get $component nets]
    }
    foreach component $stuck {
        foreach gate [dict get $component gates] {
            if {$gate ni $driven} {
                return 0
            }
        }
    }
    return 1
}

# Devices grouped by shared source or drain nets other than the rails, each group with its nets
# and the nets on its gates

proc ::aged_sense::switch::channel_components {record} {
    set rails [list [::aged_sense::kit::get power] [::aged_sense::kit::get ground]]
    set devices [dict get $record devices]
    set count [llength $devices]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set owner [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set device [lindex $devices $i]
        foreach net [list [dict get $device drain] [dict get $device source]] {
            if {$net in $rails} {
                continue
            }
            if {[dict exists $owner $net]} {
                union parent $i [dict get $owner $net]
            } else {
                dict set owner $net $i
            }
        }
    }
    set members [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend members [find parent $i] [lindex $devices $i]
    }
    set components {}
    dict for {root group} $members {
        set nets {}
        set gates {}
        foreach device $group {
            foreach net [list [dict get $device drain] [dict get $device source]] {
                if {$net ni $rails && $net ni $nets} {
                    lappend nets $net
                }
            }
            if {[dict get $device gate] ni $gates} {
                lappend gates [dict get $device gate]
            }
        }
        lappend components [dict create devices $group nets $nets gates $gates]
    }
    return $components
}

# Components in the order of their gate dependencies, each with its outputs (nets that drive a
# gate elsewhere or are output ports); returns {ordered stuck}, stuck holding those that wait on
# a loop or on a net that nothing drives

proc ::aged_sense::switch::order {record components} {
    set roles [port_roles $record]
    set allGates [lmap device [dict get $record devices] {dict get $device gate}]
    set ordered {}
    set known [concat [dict get $roles inputs] [list [::aged_sense::kit::get power] [::aged_sense::kit::get ground]]]
    while {[llength $components] > 0} {
        set rest {}
        set progress 0
        foreach component $components {
            set ready 1
            foreach gate [dict get $component gates] {
                if {$gate ni $known} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                set outputs {}
                foreach net [dict get $component nets] {
                    if {$net in $allGates || $net in [dict get $roles outputs]} {
                        lappend outputs $net
                        lappend known $net
                    }
                }
                dict set component outputs $outputs
                lappend ordered $component
                set progress 1
            } else {
                lappend rest $component
            }
        }
        if {!$progress} {
            return [list $ordered $rest]
        }
        set components $rest
    }
    return [list $ordered {}]
}

proc ::aged_sense::switch::find {parentVar i} {
    upvar 1 $parentVar parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

proc ::aged_sense::switch::union {parentVar a b} {
    upvar 1 $parentVar parent
    set ra [find parent $a]
    set rb [find parent $b]
    if {$ra != $rb} {
        set parent($ra) $rb
    }
}

# Net values for one input vector: 1, 0, Z or X

proc ::aged_sense::switch::evaluate {record components vector} {
    set power [::aged_sense::kit::get power]
    set ground [::aged_sense::kit::get ground]
    set values [dict merge [dict create $power 1 $ground 0] $vector]
    foreach component $components {
        set conducting {}
        foreach device [dict get $component devices] {
            set gate [dict get $values [dict get $device gate]]
            if {$gate ni {0 1}} {
                error "[dict get $record name]: gate of [dict get $device name] is $gate for vector [vector_text $vector]"
            }
            if {([dict get $device kind] eq "nmos" && $gate == 1) || ([dict get $device kind] eq "pmos" && $gate == 0)} {
                lappend conducting [list [dict get $device drain] [dict get $device source]]
            }
        }
        set high [reach $power $conducting $ground]
        set low [reach $ground $conducting $power]
        foreach net [dict get $component nets] {
            set up [expr {$net in $high}]
            set down [expr {$net in $low}]
            if {$up && $down} {
                set value X
            } elseif {$up} {
                set value 1
            } elseif {$down} {
                set value 0
            } else {
                set value Z
            }
            dict set values $net $value
        }
        foreach net [dict get $component outputs] {
            if {[dict get $values $net] eq "X"} {
                error "[dict get $record name]: net $net is driven to both rails (X) for vector [vector_text $vector]"
            }
        }
    }
    return $values
}

# Nets joined to a rail through conducting devices, not passing the other rail

proc ::aged_sense::switch::reach {rail edges other} {
    set seen [list $rail]
    set frontier [list $rail]
    while {[llength $frontier] > 0} {
        set next {}
        foreach net $frontier {
            foreach edge $edges {
                lassign $edge a b
                foreach {from to} [list $a $b $b $a] {
                    if {$from eq $net && $to ni $seen && $to ne $other} {
                        lappend seen $to
                        lappend next $to
                    }
                }
            }
        }
        set frontier $next
    }
    return $seen
}

proc ::aged_sense::switch::vector_text {vector} {
    set parts {}
    dict for {pin value} $vector {
        lappend parts $pin=$value
    }
    return [join $parts ","]
}

# Every input vector, first input most significant

proc ::aged_sense::switch::vectors {inputs} {
    set count [llength $inputs]
    set all {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict set vector [lindex $inputs $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend all $vector
    }
    return $all
}

# Truth tables of every net that is a gate or an output, keyed by net

proc ::aged_sense::switch::truth_tables {record} {
    set roles [port_roles $record]
    set components [components $record]
    set tables [dict create]
    foreach vector [vectors [dict get $roles inputs]] {
        set values [evaluate $record $components $vector]
        foreach component $components {
            foreach net [dict get $component outputs] {
                dict lappend tables $net [dict get $values $net]
            }
        }
    }
    return $tables
}

# The signal on each gate: a port name, or the function of the internal net

proc ::aged_sense::switch::gate_signals {record} {
    set roles [port_roles $record]
    set tables [truth_tables $record]
    set signals [dict create]
    foreach device [dict get $record devices] {
        set gate [dict get $device gate]
        if {$gate in [dict get $roles inputs] || $gate in [dict get $roles outputs]} {
            dict set signals $gate $gate
        } elseif {[dict exists $tables $gate]} {
            dict set signals $gate "f([join [dict get $tables $gate] ""])"
        } else {
            error "[dict get $record name]: gate net $gate is driven by nothing"
        }
    }
    return $signals
}

# Sum of prime implicants

proc ::aged_sense::switch::prime_implicants {count ones dontcares} {
    set terms {}
    foreach code [concat $ones $dontcares] {
        lappend terms [binary_text $code $count]
    }
    set terms [lsort -unique $terms]
    set primes {}
    while {[llength $terms] > 0} {
        set next {}
        set used [dict create]
        foreach a $terms {
            foreach b $terms {
                set joined [join_terms $a $b]
                if {$joined ne ""} {
                    lappend next $joined
                    dict set used $a 1
                    dict set used $b 1
                }
            }
        }
        foreach term $terms {
            if {![dict exists $used $term]} {
                lappend primes $term
            }
        }
        set terms [lsort -unique $next]
    }
    return [lsort -unique $primes]
}

proc ::aged_sense::switch::binary_text {code count} {
    set text ""
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        append text [expr {($code >> $i) & 1}]
    }
    return $text
}

proc ::aged_sense::switch::join_terms {a b} {
    set differ -1
    for {set i 0} {$i < [string length $a]} {incr i} {
        set x [string index $a $i]
        set y [string index $b $i]
        if {$x ne $y} {
            if {$x eq "-" || $y eq "-" || $differ >= 0} {
                return ""
            }
            set differ $i
        }
    }
    if {$differ < 0} {
        return ""
    }
    return [string replace $a $differ $differ -]
}

proc ::aged_sense::switch::covers {term code count} {
    set bits [binary_text $code $count]
    for {set i 0} {$i < $count} {incr i} {
        set t [string index $term $i]
        if {$t ne "-" && $t ne [string index $bits $i]} {
            return 0
        }
    }
    return 1
}

# Essential primes first, then the prime covering most of what is left

proc ::aged_sense::switch::cover {count ones dontcares} {
    set primes [prime_implicants $count $ones $dontcares]
    set left $ones
    set chosen {}
    foreach code $ones {
        set covering {}
        foreach prime $primes {
            if {[covers $prime $code $count]} {
                lappend covering $prime
            }
        }
        if {[llength $covering] == 1 && [lindex $covering 0] ni $chosen} {
            lappend chosen [lindex $covering 0]
        }
    }
    while 1 {
        set rest {}
        foreach code $left {
            set hit 0
            foreach term $chosen {
                if {[covers $term $code $count]} {
                    set hit 1
                    break
                }
            }
            if {!$hit} {
                lappend rest $code
            }
        }
        set left $rest
        if {[llength $left] == 0} {
            break
        }
        set best ""
        set bestCount 0
        foreach prime $primes {
            set n 0
            foreach code $left {
                incr n [covers $prime $code $count]
            }
            if {$n > $bestCount} {
                set best $prime
                set bestCount $n
            }
        }
        lappend chosen $best
    }
    return [lsort $chosen]
}

proc ::aged_sense::switch::expression {inputs terms} {
    if {[llength $terms] == 0} {
        return "0"
    }
    set parts {}
    foreach term $terms {
        set literals {}
        for {set i 0} {$i < [llength $inputs]} {incr i} {
            switch -- [string index $term $i] {
                0 {lappend literals "![lindex $inputs $i]"}
                1 {lappend literals [lindex $inputs $i]}
            }
        }
        if {[llength $literals] == 0} {
            return "1"
        }
        lappend parts [join $literals "&"]
    }
    if {[llength $parts] == 1} {
        return [lindex $parts 0]
    }
    set wrapped {}
    foreach part $parts {
        if {[string first "&" $part] >= 0} {
            lappend wrapped "($part)"
        } else {
            lappend wrapped $part
        }
    }
    return [join $wrapped " | "]
}

proc ::aged_sense::switch::sop {inputs table wanted {dontcare {}}} {
    set ones {}
    set cares {}
    for {set code 0} {$code < [llength $table]} {incr code} {
        set value [lindex $table $code]
        if {$value eq $wanted} {
            lappend ones $code
        } elseif {$value in $dontcare} {
            lappend cares $code
        }
    }
    return [expression $inputs [cover [llength $inputs] $ones $cares]]
}

# Liberty boolean expressions

proc ::aged_sense::switch::evaluate_function {text values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[!'&*|+^()01]} $text]
    set rebuilt [join $tokens ""]
    regsub -all {\s} $text "" compact
    if {$rebuilt ne $compact} {
        error "cannot read function '$text'"
    }
    set position 0
    set result [function_or $tokens position $values $text]
    if {$position != [llength $tokens]} {
        error "cannot read function '$text' past token $position"
    }
    return $result
}

proc ::aged_sense::switch::function_or {tokens positionVar values text} {
    upvar 1 $positionVar position
    set result [function_xor $tokens position $values $text]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set right [function_xor $tokens position $values $text]
        set result [expr {$result || $right}]
    }
    return $result
}

proc ::aged_sense::switch::function_xor {tokens positionVar values text} {
    upvar 1 $positionVar position
    set result [function_and $tokens position $values $text]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set right [function_and $tokens position $values $text]
        set result [expr {$result ^ $right}]
    }
    return $result
}

proc ::aged_sense::switch::function_and {tokens positionVar values text} {
    upvar 1 $positionVar position
    set result [function_factor $tokens position $values $text]
    while 1 {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ^ )}} {
            break
        }
        set right [function_factor $tokens position $values $text]
        set result [expr {$result && $right}]
    }
    return $result
}

proc ::aged_sense::switch::function_factor {tokens positionVar values text} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        set result [expr {![function_factor $tokens position $values $text]}]
    } elseif {$token eq "("} {
        set result [function_or $tokens position $values $text]
        if {[lindex $tokens $position] ne ")"} {
            error "cannot read function '$text': missing ')'"
        }
        incr position
    } elseif {$token in {0 1}} {
        set result $token
    } elseif {[dict exists $values $token]} {
        set result [dict get $values $token]
    } else {
        error "function '$text' names $token, which is not an input"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set result [expr {!$result}]
    }
    return $result
}

# Arcs
#
# An arc is a dict: pin, output, type, sense, and states; a state holds the side
# vector, its sense and its sensitisations, each {input_edge output_edge}.
# A three-state output edge names the Liberty table: for a disable arc, rise is 0 to Z
# and fall is 1 to Z.

proc ::aged_sense::switch::arcs {record tables inputs outputs} {
    set arcs {}
    foreach output $outputs {
        set table [dict get $tables $output]
        foreach pin $inputs {
            set found [dict create combinational {} three_state_enable {} three_state_disable {}]
            foreach vector [vectors $inputs] {
                if {[dict get $vector $pin] != 0} {
                    continue
                }
                set low [lindex $table [vector_code $inputs $vector]]
                dict set vector $pin 1
                set high [lindex $table [vector_code $inputs $vector]]
                set side [dict remove $vector $pin]
                if {$low eq $high} {
                    continue
                }
                if {$low ne "Z" && $high ne "Z"} {
                    set rising [expr {$high == 1 ? "rise" : "fall"}]
                    set falling [expr {$high == 1 ? "fall" : "rise"}]
                    dict lappend found combinational [dict create side $side \
                        sense [edge_sense rise $rising] edges [list [list rise $rising] [list fall $falling]]]
                    continue
                }

                # The data value picks the table and the enable edge alone gives the sense
                if {$low eq "Z"} {
                    set value $high
                    set enableEdge rise
                } else {
                    set value $low
                    set enableEdge fall
                }
                set disableEdge [expr {$enableEdge eq "rise" ? "fall" : "rise"}]
                dict lappend found three_state_enable [dict create side $side \
                    sense [edge_sense $enableEdge rise] edges [list [list $enableEdge [expr {$value == 1 ? "rise" : "fall"}]]]]
                dict lappend found three_state_disable [dict create side $side \
                    sense [edge_sense $disableEdge rise] edges [list [list $disableEdge [expr {$value == 0 ? "rise" : "fall"}]]]]
            }
            dict for {type states} $found {
                if {[llength $states] == 0} {
                    continue
                }
                set senses [lsort -unique [lmap state $states {dict get $state sense}]]
                set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
                if {$sense eq "non_unate" && $type ne "combinational"} {
                    error "[dict get $record name]: $pin enables $output on both edges; such a three-state arc is not read"
                }
                lappend arcs [dict create pin $pin output $output type $type sense $sense states $states]
            }
        }
    }
    return $arcs
}

# Sense of one input edge and the output edge it causes

proc ::aged_sense::switch::edge_sense {inputEdge outputEdge} {
    return [expr {$inputEdge eq $outputEdge ? "positive_unate" : "negative_unate"}]
}

# Liberty when condition of a side state

proc ::aged_sense::switch::when {side} {
    set literals {}
    dict for {pin value} $side {
        lappend literals [expr {$value ? $pin : "!$pin"}]
    }
    return [join $literals "&"]
}

proc ::aged_sense::switch::vector_code {inputs vector} {
    set code 0
    foreach input $inputs {
        set code [expr {($code << 1) | [dict get $vector $input]}]
    }
    return $code
}

# Function, three-state condition, truth tables of the outputs and arcs of a cell; a cell whose
# components form a loop holds state, and its form and arcs come from the storage rules

proc ::aged_sense::switch::analyse {record} {
    if {[has_loop $record]} {
        return [::aged_sense::storage::analyse $record]
    }
    set inputs [dict get $record inputs]
    set outputs [dict get $record outputs]
    set tables [truth_tables $record]
    set functions [dict create]
    set threeState [dict create]
    foreach output $outputs {
        set table [dict get $tables $output]
        dict set functions $output [sop $inputs $table 1 Z]
        if {"Z" in $table} {
            dict set threeState $output [sop $inputs $table Z]
        }
    }
    return [dict create cell [dict get $record name] inputs $inputs outputs $outputs \
        truth [dict filter $tables script {net table} {expr {$net in $outputs}}] \
        functions $functions three_state $threeState arcs [arcs $record $tables $inputs $outputs]]
}

# Key of one measured table: pin, output, side state, output edge and arc type, never the sense

proc ::aged_sense::switch::table_key {arc state outputEdge} {
    return [list [dict get $arc pin] [dict get $arc output] [vector_text [dict get $state side]] $outputEdge [dict get $arc type]]
}
