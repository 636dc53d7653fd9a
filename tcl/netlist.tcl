# Subcircuit reader and the mirror comparison with the kit netlist

namespace eval ::aged_sense::netlist {}

# SI suffixes as ngspice reads them

proc ::aged_sense::netlist::number {text} {
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    set scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.eE\]+)${suffix}\[a-z\]*\$" $text -> mantissa] && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "not a number: '$text'"
}

# Physical lines of a SPICE text, continuation lines joined, with their line numbers

proc ::aged_sense::netlist::logical_lines {text} {
    set lines {}
    set number 0
    foreach raw [split $text "\n"] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s*[;$].*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Read one subcircuit: its ports and its devices
#
# Returns {name N ports P devices D}; each device is a dict with name, model, kind, drain, gate,
# source, bulk, w and l (in the kit's own unit, which the models take) and line, and ng where the
# kit's devices carry fingers. ignored: parameters that are read past, as the kit netlist's
# diffusion values are.

proc ::aged_sense::netlist::read_subckt {text cell source {ignored {}}} {
    set inside 0
    set found 0
    set ports {}
    set devices {}
    foreach entry [logical_lines $text] {
        lassign $entry number line
        set where "$source line $number"
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                foreach port [lrange $words 2 end] {
                    if {[string first "=" $port] >= 0} {
                        error "$where: subcircuit parameters are not read: $port"
                    }
                    lappend ports $port
                }
            }
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            break
        }
        if {[string index $head 0] eq "."} {
            error "$where: '[lindex $words 0]' is not read inside a cell subcircuit"
        }
        if {[string index $head 0] ni {x m}} {
            error "$where: only transistors are read, not '[lindex $words 0]'"
        }
        set device [device_record $words $where $ignored]
        if {[dict get $device m] != 1} {
            error "$where: m=[dict get $device m] is not read in a cell netlist; write each finger as a device"
        }
        lappend devices $device
    }
    if {!$found} {
        error "$source: no subcircuit $cell"
    }
    if {$inside} {
        error "$source: subcircuit $cell has no .ends"
    }
    if {[llength $ports] == 0} {
        error "$source: subcircuit $cell has no ports"
    }
    if {[llength $devices] == 0} {
        error "$source: subcircuit $cell has no devices"
    }
    set names {}
    foreach device $devices {
        set name [dict get $device name]
        if {$name in $names} {
            error "$source: device $name appears twice"
        }
        lappend names $name
    }
    return [dict create name $cell ports $ports devices $devices]
}

proc ::aged_sense::netlist::device_record {words where {ignored {}}} {
    set nodes {}
    set model ""
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
            if {$value eq ""} {
                error "$where: parameter $key has no value"
            }
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters] > 0} {
            error "$where: '$word' after the parameters"
        } else {
            lappend nodes $word
        }
    }
    if {[llength $nodes] != 5} {
        error "$where: a transistor needs drain, gate, source, bulk and a model, not '[join $nodes " "]'"
    }
    set model [lindex $nodes 4]
    set kind [::aged_sense::kit::device_kind $model]
    if {$kind eq ""} {
        error "$where: device model $model is not one of kit [::aged_sense::kit::name], whose devices are [join [dict keys [::aged_sense::kit::get devices]] " "]"
    }
    set fingers [::aged_sense::kit::get parameters]
    foreach key [dict keys $parameters] {
        if {$key in $ignored} {
            dict unset parameters $key
        } elseif {$key ni [concat {w l m mult nf} $fingers]} {
            error "$where: parameter $key is not read"
        }
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$where: device has no $key"
        }
        if {[catch {number [dict get $parameters $key]} value]} {
            error "$where: $key is $value"
        }
        if {$value <= 0} {
            error "$where: $key is not positive"
        }
        # The models take sizes in um, so the kit's 650000u is 0.65 um.
        set size($key) $value
    }
    foreach key {mult nf} {
        if {[dict exists $parameters $key] && [number [dict get $parameters $key]] != 1} {
            error "$where: $key=[dict get $parameters $key] is not read; write each finger as a device"
        }
    }
    set multiplier 1
    if {[dict exists $parameters m]} {
        set multiplier [dict get $parameters m]
        if {![string is integer -strict $multiplier] || $multiplier < 1} {
            error "$where: m=$multiplier is not a whole number of fingers"
        }
    }
    lassign $nodes drain gate source bulk
    set device [dict create name [lindex $words 0] model $model kind $kind \
        drain $drain gate $gate source $source bulk $bulk w $size(w) l $size(l) m $multiplier line $where]
    if {"ng" in $fingers} {
        set count 1
        if {[dict exists $parameters ng]} {
            set count [dict get $parameters ng]
            if {![string is integer -strict $count] || $count < 1} {
                error "$where: ng=$count is not a whole number of fingers"
            }
        }
        dict set device ng $count
    }
    return $device
}

# The kit record that a cell of our own mirrors: its source cell in the kit netlist, changed by the
# rules of the kit table's entry

proc ::aged_sense::netlist::derived_record {cell} {
    set own [::aged_sense::kit::own $cell]
    if {$own eq ""} {
        error "$cell is no cell of our own in kit [::aged_sense::kit::name]"
    }
    set source [dict get $own source]
    set record [read_subckt [::aged_sense::kit::subckt_text $source] $source "kit netlist" [::aged_sense::kit::get ignored]]
    set rename [expr {[dict exists $own nets] ? [dict get $own nets] : {}}]
    set drop [expr {[dict exists $own drop] ? [dict get $own drop] : {}}]
    set factor [expr {[dict exists $own fingers] ? [dict get $own fingers] : 1}]
    set devices {}
    foreach device [dict get $record devices] {
        if {[dict get $device name] in $drop} {
            continue
        }
        foreach end {drain gate source bulk} {
            set net [dict get $device $end]
            if {[dict exists $rename $net]} {
                dict set device $end [dict get $rename $net]
            }
        }
        dict set device w [expr {[dict get $device w] * $factor}]
        if {[dict exists $device ng]} {
            dict set device ng [expr {[dict get $device ng] * $factor}]
        }
        lappend devices $device
    }

    # A stacked input: in series with the old one on the output side of the pull-down, beside it
    # in the pull-up
    if {[dict exists $own stacked]} {
        lassign [dict get $own stacked] added old
        set stacked {}
        foreach device $devices {
            if {[dict get $device gate] ne $old} {
                lappend stacked $device
                continue
            }
            set copy [dict merge $device [dict create name [dict get $device name]_$added gate $added]]
            if {[dict get $device kind] eq "nmos"} {
                set node [string tolower ${added}_[dict get $device name]]
                set copy [dict merge $copy [dict create source $node]]
                dict set device drain $node
            }
            lappend stacked $device $copy
        }
        set devices $stacked
    }
    return [dict create name $cell ports [dict get $own ports] devices $devices]
}

proc ::aged_sense::netlist::read_file {file cell} {
    return [read_subckt [::aged_sense::read_text $file "netlist file"] $cell $file]
}

# Mirror comparison
#
# Devices are keyed by kind, gate signal and stack position; parallel devices
# (same kind, gate and channel nets) are merged by adding their widths.

# The channel count from a rail to every net that devices of one kind reach from it

proc ::aged_sense::netlist::rail_distances {record kind rail} {
    set distance [dict create $rail 0]
    set changed 1
    while {$changed} {
        set changed 0
        foreach device [dict get $record devices] {
            if {[dict get $device kind] ne $kind} {
                continue
            }
            set ends [list [dict get $device drain] [dict get $device source]]
            foreach from $ends to [lreverse $ends] {
                if {[dict exists $distance $from]} {
                    set step [expr {[dict get $distance $from] + 1}]
                    if {![dict exists $distance $to] || [dict get $distance $to] > $step} {
                        dict set distance $to $step
                        set changed 1
                    }
                }
            }
        }
    }
    return $distance
}

proc ::aged_sense::netlist::stack_positions {record} {
    set power [::aged_sense::kit::get power]
    set ground [::aged_sense::kit::get ground]
    set positions [dict create]
    foreach kind {nmos pmos} rail [list $ground $power] {
        set distance [rail_distances $record $kind $rail]
        foreach device [dict get $record devices] {
            if {[dict get $device kind] ne $kind} {
                continue
            }
            set best ""
            foreach end [list [dict get $device drain] [dict get $device source]] {
                if {[dict exists $distance $end] && ($best eq "" || [dict get $distance $end] < $best)} {
                    set best [dict get $distance $end]
                }
            }
            if {$best eq ""} {
                error "[dict get $record name]: device [dict get $device name] has no channel path to $rail"
            }
            dict set positions [dict get $device name] $best
        }
    }
    return $positions
}

# Whether each device with fingers has its drain on the output side, farther from its rail than
# its source: device to 1 or 0. A device of one finger is symmetric and not listed.

proc ::aged_sense::netlist::drain_sides {record} {
    set sides [dict create]
    foreach kind {nmos pmos} rail [list [::aged_sense::kit::get ground] [::aged_sense::kit::get power]] {
        set distance [rail_distances $record $kind $rail]
        foreach device [dict get $record devices] {
            if {[dict get $device kind] ne $kind || ![dict exists $device ng] || [dict get $device ng] < 2} {
                continue
            }
            dict set sides [dict get $device name] \
                [expr {[dict get $distance [dict get $device drain]] > [dict get $distance [dict get $device source]]}]
        }
    }
    return $sides
}

proc ::aged_sense::netlist::merged_groups {record gateSignals} {
    set positions [stack_positions $record]
    set sides [drain_sides $record]
    set merged [dict create]
    foreach device [dict get $record devices] {
        set name [dict get $device name]
        set channel [lsort [list [dict get $device drain] [dict get $device source]]]
        set gate [dict get $gateSignals [dict get $device gate]]
        set key [list [dict get $device kind] $gate [dict get $positions $name]]
        set parallel [list $key $channel [format %.6g [dict get $device l]]]
        set fingers [expr {[dict exists $device ng] ? [dict get $device ng] : ""}]
        set side [expr {[dict exists $sides $name] ? [dict get $sides $name] : ""}]
        if {[dict exists $merged $parallel]} {
            dict with merged $parallel {
                set w [expr {$w + [dict get $device w]}]
                if {$ng ne ""} {
                    set ng [expr {$ng + $fingers}]
                }
                lappend names $name
                lappend drains $side
            }
        } else {
            dict set merged $parallel [dict create key $key w [dict get $device w] l [dict get $device l] ng $fingers \
                names [list $name] drains [list $side]]
        }
    }
    set groups [dict create]
    foreach entry [dict values $merged] {
        dict lappend groups [dict get $entry key] $entry
    }
    dict for {key entries} $groups {
        dict set groups $key [lsort -command [namespace current]::compare_size $entries]
    }
    return $groups
}

proc ::aged_sense::netlist::compare_size {first second} {
    foreach field {w l} {
        set a [dict get $first $field]
        set b [dict get $second $field]
        if {$a < $b} {
            return -1
        } elseif {$a > $b} {
            return 1
        }
    }
    return 0
}

proc ::aged_sense::netlist::relative_difference {ours theirs} {
    return [expr {abs(double($ours) - $theirs) / abs(double($theirs))}]
}

proc ::aged_sense::netlist::port_differences {ours kit} {
    if {[dict get $ours ports] ne [dict get $kit ports]} {
        return [list "port order [join [dict get $ours ports] " "] differs from the kit's [join [dict get $kit ports] " "]"]
    }
    return {}
}

# Returns a list of differences; each is a sentence naming the device, its value and the kit's

proc ::aged_sense::netlist::mirror_differences {ours oursSignals kit kitSignals {tolerance 0.01}} {
    set differences [port_differences $ours $kit]
    set ourGroups [merged_groups $ours $oursSignals]
    set kitGroups [merged_groups $kit $kitSignals]
    foreach key [lsort -unique [concat [dict keys $ourGroups] [dict keys $kitGroups]]] {
        lassign $key kind gate position
        set label "$kind gated by $gate at stack position $position"
        if {![dict exists $kitGroups $key]} {
            foreach entry [dict get $ourGroups $key] {
                lappend differences "[join [dict get $entry names] +]: $label has no kit counterpart"
            }
            continue
        }
        if {![dict exists $ourGroups $key]} {
            foreach entry [dict get $kitGroups $key] {
                lappend differences "kit [join [dict get $entry names] +]: $label is missing from our netlist"
            }
            continue
        }
        set ourEntries [dict get $ourGroups $key]
        set kitEntries [dict get $kitGroups $key]
        if {[llength $ourEntries] != [llength $kitEntries]} {
            lappend differences "$label: [llength $ourEntries] merged devices, the kit has [llength $kitEntries]"
            continue
        }
        foreach mine $ourEntries theirs $kitEntries {
            set ourSides [lsort [dict get $mine drains]]
            set theirSides [lsort [dict get $theirs drains]]
            if {$ourSides ne $theirSides && "0" in $ourSides} {
                lappend differences "[join [dict get $mine names] +]: $label has its drain on the rail side, the kit's [join [dict get $theirs names] +] on the output side"
            } elseif {$ourSides ne $theirSides} {
                lappend differences "[join [dict get $mine names] +]: $label has its drain on another side than the kit's [join [dict get $theirs names] +]"
            }
            foreach field {w l ng} {
                set a [dict get $mine $field]
                set b [dict get $theirs $field]
                if {$a eq "" && $b eq ""} {
                    continue
                }
                if {[relative_difference $a $b] > $tolerance} {
                    set unit [expr {$field eq "ng" ? "" : " [::aged_sense::kit::get unit]"}]
                    lappend differences [format "%s: %s %s = %.4g%s, kit %s %s = %.4g%s (%.2f%% off, limit %.2g%%)" \
                        [join [dict get $mine names] +] $label $field $a $unit [join [dict get $theirs names] +] $field $b $unit \
                        [expr {100.0 * [relative_difference $a $b]}] [expr {100.0 * $tolerance}]]
                }
            }
        }
    }
    return $differences
}

# Corner netlists
#
# Parallel fingers, devices of one model on the same drain, gate, source and bulk with the same W
# and L, are written as one device with m=N. In an aged netlist they must also carry the same
# shift. The merged device keeps the name of its first finger.

proc ::aged_sense::netlist::merge_fingers {devices {shifts {}}} {
    set merged [dict create]
    foreach device $devices {
        set name [dict get $device name]
        set shift [expr {[dict exists $shifts $name] ? double([dict get $shifts $name]) : ""}]
        set key [list [dict get $device model] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device bulk] [dict get $device w] [dict get $device l] \
            [expr {[dict exists $device ng] ? [dict get $device ng] : ""}] $shift]
        if {[dict exists $merged $key]} {
            dict set merged $key m [expr {[dict get $merged $key m] + 1}]
            dict set merged $key fingers [concat [dict get $merged $key fingers] [list $name]]
        } else {
            dict set merged $key [dict merge $device [dict create m 1 fingers [list $name]]]
        }
    }
    return [dict values $merged]
}

# The text of a corner netlist; each shifted device is fed through a DC source of its shift
# between its gate net and its gate, so it sees its gate that much higher

proc ::aged_sense::netlist::corner_netlist {record comment {shifts {}}} {
    set lines [list "* $comment" ".subckt [dict get $record name] [join [dict get $record ports] " "]"]
    set sources {}
    foreach device [merge_fingers [dict get $record devices] $shifts] {
        set name [dict get $device name]
        set gate [dict get $device gate]
        if {[dict exists $shifts $name]} {
            set shifted [string tolower $name]_gate
            lappend sources "Vshift_[string tolower $name] $shifted $gate DC [format %.6e [dict get $shifts $name]]"
            set gate $shifted
        }
        set line "$name [dict get $device drain] $gate [dict get $device source] [dict get $device bulk] [dict get $device model] w=[dict get $device w] l=[dict get $device l]"
        if {[dict exists $device ng]} {
            append line " ng=[dict get $device ng]"
        }
        if {[dict get $device m] > 1} {
            append line " m=[dict get $device m]"
        }
        lappend lines $line
    }
    lappend lines {*}$sources ".ends"
    return "[join $lines \n]\n"
}
