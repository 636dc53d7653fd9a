# Process kit names and readers for the kit's netlist, Liberty and LEF

namespace eval ::aged_sense::kit {
    variable table {
        name sky130hd
        models {sky130A/libs.tech/combined/sky130.lib.spice}
        section tt
        netlist {sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
        liberty {sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}
        lef {sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef}
        power VPWR
        ground VGND
        nwell VPB
        pwell VNB
        devices {
            sky130_fd_pr__nfet_01v8 nmos
            sky130_fd_pr__nfet_01v8_lvt nmos
            sky130_fd_pr__pfet_01v8 pmos
            sky130_fd_pr__pfet_01v8_hvt pmos
            sky130_fd_pr__pfet_01v8_lvt pmos
        }
    }
    variable cache [dict create]
}

proc ::aged_sense::kit::get {key} {
    variable table
    return [dict get $table $key]
}

proc ::aged_sense::kit::root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: the kit files of [get name] are read from it"
    }
    return $env(PDK_ROOT)
}

proc ::aged_sense::kit::path {key} {
    set file [file join [root] [get $key]]
    if {![file readable $file]} {
        error "kit file for $key not found: $file"
    }
    return $file
}

proc ::aged_sense::kit::supplies {} {
    return [list [get power] [get ground] [get nwell] [get pwell]]
}

proc ::aged_sense::kit::device_kind {model} {
    set devices [get devices]
    if {![dict exists $devices $model]} {
        return ""
    }
    return [dict get $devices $model]
}

proc ::aged_sense::kit::slurp {file} {
    variable cache
    if {![dict exists $cache $file]} {
        set channel [open $file r]
        dict set cache $file [read $channel]
        close $channel
    }
    return [dict get $cache $file]
}

# Kit netlist

proc ::aged_sense::kit::subckt_text {cell} {
    set text [slurp [path netlist]]
    set start [string first ".subckt $cell " $text]
    if {$start < 0} {
        error "kit netlist has no subcircuit $cell"
    }
    set end [string first ".ends" $text $start]
    return [string range $text $start [expr {$end + 4}]]
}

# Liberty reader
#
# A group is a dict {type T args A body B}; the body is a list of statements,
# each {attr NAME VALUE}, {complex NAME ARGS} or {group GROUP}.

proc ::aged_sense::kit::liberty_tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!&|'^*]+|[(){}:;,]} $text]
    return $tokens
}

proc ::aged_sense::kit::parse_liberty {text} {
    set tokens [liberty_tokens $text]
    set position 0
    set body [parse_statements $tokens position]
    if {$position < [llength $tokens]} {
        error "Liberty text: unexpected '[lindex $tokens $position]' at token $position"
    }
    return $body
}

proc ::aged_sense::kit::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc ::aged_sense::kit::parse_statements {tokens positionVar} {
    upvar 1 $positionVar position
    set body {}
    set count [llength $tokens]
    while {$position < $count} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            break
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value {}
            set position [expr {$position + 2}]
            while {$position < $count && [lindex $tokens $position] ne ";"} {
                lappend value [unquote [lindex $tokens $position]]
                incr position
            }
            if {$position >= $count} {
                error "Liberty text: attribute $name has no closing ';'"
            }
            incr position
            lappend body [list attr $name [join $value " "]]
        } elseif {$next eq "("} {
            set args {}
            set position [expr {$position + 2}]
            while {$position < $count && [lindex $tokens $position] ne ")"} {
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend args [unquote $token]
                }
                incr position
            }
            if {$position >= $count} {
                error "Liberty text: group $name has no closing ')'"
            }
            incr position
            set after [lindex $tokens $position]
            if {$after eq "\{"} {
                incr position
                set inner [parse_statements $tokens position]
                if {[lindex $tokens $position] ne "\}"} {
                    error "Liberty text: group $name has no closing '\}'"
                }
                incr position
                lappend body [list group [dict create type $name args $args body $inner]]
            } else {
                if {$after eq ";"} {
                    incr position
                }
                lappend body [list complex $name $args]
            }
        } else {
            error "Liberty text: cannot read statement at '$name $next'"
        }
    }
    return $body
}

proc ::aged_sense::kit::groups {body type} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq "group" && [dict get [lindex $statement 1] type] eq $type} {
            lappend found [lindex $statement 1]
        }
    }
    return $found
}

proc ::aged_sense::kit::attribute {body name {default ""}} {
    foreach statement $body {
        if {[lindex $statement 0] eq "attr" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return $default
}

proc ::aged_sense::kit::complex {body name} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            lappend found [lindex $statement 2]
        }
    }
    return $found
}

proc ::aged_sense::kit::liberty_header {} {
    variable cache
    if {![dict exists $cache header]} {
        set text [slurp [path liberty]]
        set start [string first "library (" $text]
        set open [string first "\{" $text $start]
        set end [regexp -indices -start $open -inline {\n\s*cell\s*\(} $text]
        if {$start < 0 || $open < 0 || $end eq ""} {
            error "kit Liberty [path liberty] has no library header"
        }
        set body [parse_liberty [string range $text [expr {$open + 1}] [lindex $end 0 0]]]
        dict set cache header $body
    }
    return [dict get $cache header]
}

proc ::aged_sense::kit::liberty_cell {cell} {
    variable cache
    if {![dict exists $cache cell:$cell]} {
        dict set cache cell:$cell [cell_group [slurp [path liberty]] $cell "kit Liberty"]
    }
    return [dict get $cache cell:$cell]
}

# The parsed body of one cell group of a Liberty text

proc ::aged_sense::kit::cell_group {text cell what} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "$what has no cell $cell"
    }
    set open [string first "\{" $text $start]
    set depth 0
    set end -1
    foreach match [regexp -all -indices -inline -start $open {[{}]} $text] {
        set index [lindex $match 0]
        if {[string index $text $index] eq "\{"} {
            incr depth
        } else {
            incr depth -1
            if {$depth == 0} {
                set end $index
                break
            }
        }
    }
    if {$end < 0} {
        error "$what cell $cell is not closed"
    }
    return [parse_liberty [string range $text [expr {$open + 1}] [expr {$end - 1}]]]
}

# Index points of the cell's delay tables

proc ::aged_sense::kit::cell_axes {cell} {
    foreach pin [groups [liberty_cell $cell] pin] {
        foreach timing [groups [dict get $pin body] timing] {
            foreach table [groups [dict get $timing body] cell_rise] {
                set slews [split_numbers [lindex [complex [dict get $table body] index_1] 0 0]]
                set loads [split_numbers [lindex [complex [dict get $table body] index_2] 0 0]]
                return [list $slews $loads]
            }
        }
    }
    error "kit Liberty cell $cell has no cell_rise table to take index points from"
}

# Index points of the cell's rise and fall delay tables: {rise LOADS fall LOADS}

proc ::aged_sense::kit::edge_loads {cell} {
    foreach pin [groups [liberty_cell $cell] pin] {
        foreach timing [groups [dict get $pin body] timing] {
            set found [dict create]
            foreach edge {rise fall} {
                foreach table [groups [dict get $timing body] cell_$edge] {
                    dict set found $edge [split_numbers [lindex [complex [dict get $table body] index_2] 0 0]]
                }
            }
            if {[dict size $found] == 2} {
                return $found
            }
        }
    }
    error "kit Liberty cell $cell has no timing group with both cell_rise and cell_fall to take index points from"
}

# The kit's capacitance of a pin for one edge, its rise_capacitance or fall_capacitance where the
# kit writes one and its capacitance otherwise, in pF

proc ::aged_sense::kit::pin_capacitance {cell pin edge} {
    foreach group [groups [liberty_cell $cell] pin] {
        if {[lindex [dict get $group args] 0] ne $pin} {
            continue
        }
        foreach name [list ${edge}_capacitance capacitance] {
            set value [attribute [dict get $group body] $name]
            if {[string is double -strict $value]} {
                return [expr {double($value)}]
            }
        }
        error "kit Liberty pin $pin of $cell has no capacitance"
    }
    error "kit Liberty cell $cell has no pin $pin"
}

proc ::aged_sense::kit::split_numbers {text} {
    set numbers {}
    foreach item [split $text ","] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "not a number in a Liberty index: '$item'"
        }
        lappend numbers [expr {double($item)}]
    }
    return $numbers
}

# Cell area from the kit LEF

proc ::aged_sense::kit::cell_area {cell} {
    set text [slurp [path lef]]
    set start [string first "MACRO $cell\n" $text]
    if {$start < 0} {
        error "kit LEF has no macro $cell"
    }
    if {![regexp -start $start {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "kit LEF macro $cell has no SIZE"
    }
    return [expr {$width * $height}]
}

# Operating point and thresholds from the kit header, as fractions

proc ::aged_sense::kit::header_facts {} {
    variable cache
    if {[dict exists $cache facts]} {
        return [dict get $cache facts]
    }
    set header [liberty_header]
    set conditions [lindex [groups $header operating_conditions] 0]
    if {$conditions eq ""} {
        error "kit Liberty header has no operating_conditions"
    }
    set facts [dict create \
        vdd [attribute [dict get $conditions body] voltage] \
        temperature [attribute [dict get $conditions body] temperature] \
        conditions [lindex [dict get $conditions args] 0]]
    foreach name {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        set value [attribute $header $name]
        if {![string is double -strict $value]} {
            error "kit Liberty header has no number for $name"
        }
        if {[string match *_pct_* $name]} {
            set value [expr {$value / 100.0}]
        }
        dict set facts $name $value
    }
    foreach name {vdd temperature} {
        if {![string is double -strict [dict get $facts $name]]} {
            error "kit Liberty operating_conditions have no number for $name"
        }
    }
    dict set cache facts $facts
    return $facts
}
