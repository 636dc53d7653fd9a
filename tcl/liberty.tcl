# Liberty writer

namespace eval ::aged_sense::liberty {
    variable header_attributes {
        delay_model time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
        default_operating_conditions
    }
}

proc ::aged_sense::liberty::quote {text} {
    return "\"$text\""
}

proc ::aged_sense::liberty::value {number} {
    return [format %.7f $number]
}

proc ::aged_sense::liberty::numbers {list {format %.7f}} {
    set parts {}
    foreach number $list {
        lappend parts [format $format $number]
    }
    return [quote [join $parts ", "]]
}

proc ::aged_sense::liberty::line {depth text} {
    return "[string repeat "    " $depth]$text\n"
}

# Header attributes read from the kit, in the kit's own words

proc ::aged_sense::liberty::header {pins} {
    variable header_attributes
    set kit [::aged_sense::kit::liberty_header]
    set text ""
    foreach name $header_attributes {
        set found [::aged_sense::kit::attribute $kit $name]
        if {$found eq ""} {
            error "kit Liberty header has no $name"
        }
        if {[string is double -strict $found]} {
            append text [line 1 "$name : $found ;"]
        } else {
            append text [line 1 "$name : [quote $found] ;"]
        }
    }
    set unit [lindex [::aged_sense::kit::complex $kit capacitive_load_unit] 0]
    if {$unit ne {1.0000000000 pf} && [lindex $unit 1] ne "pf"} {
        error "kit capacitive_load_unit is '$unit'; tables are written in pF"
    }
    if {[::aged_sense::kit::attribute $kit time_unit] ne "1ns"} {
        error "kit time_unit is not 1ns; tables are written in ns"
    }
    if {[::aged_sense::kit::attribute $kit voltage_unit] ne "1V"} {
        error "kit voltage_unit is not 1V; energies are written in pF times V squared"
    }
    append text [line 1 "capacitive_load_unit ([lindex $unit 0], [quote [lindex $unit 1]]) ;"]
    set maps [dict create]
    foreach entry [::aged_sense::kit::complex $kit voltage_map] {
        dict set maps [lindex $entry 0] [lindex $entry 1]
    }

    # A kit header without voltage maps gets the supply at its operating voltage and ground at 0
    if {[dict size $maps] == 0} {
        set vdd [dict get [::aged_sense::kit::header_facts] vdd]
        foreach {key level} [list power $vdd nwell $vdd ground 0 pwell 0] {
            if {[::aged_sense::kit::get $key] ne ""} {
                dict set maps [::aged_sense::kit::get $key] $level
            }
        }
    }
    foreach pin $pins {
        if {![dict exists $maps $pin]} {
            error "kit Liberty header has no voltage_map for $pin"
        }
        append text [line 1 "voltage_map ([quote $pin], [dict get $maps $pin]) ;"]
    }
    set conditions [lindex [::aged_sense::kit::groups $kit operating_conditions] 0]
    append text [line 1 "operating_conditions ([quote [lindex [dict get $conditions args] 0]]) \{"]
    foreach statement [dict get $conditions body] {
        lassign $statement kind name item
        if {[string is double -strict $item]} {
            append text [line 2 "$name : $item ;"]
        } else {
            append text [line 2 "$name : [quote $item] ;"]
        }
    }
    append text [line 1 "\}"]
    return $text
}

proc ::aged_sense::liberty::template_name {cell {arc ""}} {
    if {$arc eq ""} {
        return "aged_sense_delay_$cell"
    }
    return "aged_sense_delay_${cell}_[string map {- _} $arc]"
}

# The delay template of an arc: the cell's, which holds the kit's grid, or one of the arc's own
# axes, since ABC refuses a table whose index has another length than its template's

proc ::aged_sense::liberty::arc_template {cell arc slews loads} {
    lassign [::aged_sense::kit::cell_axes $cell] kitSlews kitLoads
    if {[numbers $slews %.8g] eq [numbers $kitSlews %.8g] && [numbers $loads %.8g] eq [numbers $kitLoads %.8g]} {
        return [template_name $cell]
    }
    return [template_name $cell $arc]
}

proc ::aged_sense::liberty::delay_template {name slews loads} {
    set text [line 1 "lu_table_template ([quote $name]) \{"]
    append text [line 2 "variable_1 : input_net_transition ;"]
    append text [line 2 "variable_2 : total_output_net_capacitance ;"]
    append text [line 2 "index_1 ([numbers $slews %.8g]) ;"]
    append text [line 2 "index_2 ([numbers $loads %.8g]) ;"]
    append text [line 1 "\}"]
    return $text
}

proc ::aged_sense::liberty::ecsm_template_name {cell} {
    return "aged_sense_ecsm_$cell"
}

# The cell's delay template and its ECSM template, whose index_3 holds the normalized voltages

proc ::aged_sense::liberty::template {cell slews loads} {
    set text [delay_template [template_name $cell] $slews $loads]
    append text [line 1 "lu_table_template ([quote [ecsm_template_name $cell]]) \{"]
    append text [line 2 "variable_1 : input_net_transition ;"]
    append text [line 2 "variable_2 : total_output_net_capacitance ;"]
    append text [line 2 "variable_3 : normalized_voltage ;"]
    append text [line 2 "index_1 ([numbers $slews %.8g]) ;"]
    append text [line 2 "index_2 ([numbers $loads %.8g]) ;"]
    append text [line 2 "index_3 ([numbers $::aged_sense::measure::ecsm_levels %.8g]) ;"]
    append text [line 1 "\}"]
    return $text
}

# Leakage in the kit's leakage_power_unit, from W

proc ::aged_sense::liberty::leakage_value {watts} {
    set unit [::aged_sense::kit::attribute [::aged_sense::kit::liberty_header] leakage_power_unit]
    set scales {W 1 mW 1e-3 uW 1e-6 nW 1e-9 pW 1e-12}
    if {![regexp {^([0-9.]+)([munp]?W)$} $unit -> number prefix] || ![dict exists $scales $prefix]} {
        error "kit leakage_power_unit '$unit' is not read"
    }
    return [format %.10f [expr {$watts / ($number * [dict get $scales $prefix])}]]
}

proc ::aged_sense::liberty::power_template_name {cell {arc ""}} {
    return [string map {delay power} [template_name $cell $arc]]
}

# The energy template of an arc, on the same axes as its delay template

proc ::aged_sense::liberty::power_template {name slews loads} {
    set text [line 1 "power_lut_template ([quote $name]) \{"]
    append text [line 2 "variable_1 : input_transition_time ;"]
    if {$loads ne ""} {
        append text [line 2 "variable_2 : total_output_net_capacitance ;"]
    }
    append text [line 2 "index_1 ([numbers $slews %.8g]) ;"]
    if {$loads ne ""} {
        append text [line 2 "index_2 ([numbers $loads %.8g]) ;"]
    }
    append text [line 1 "\}"]
    return $text
}

# Leakage groups of every input vector, with their when, and the cell's mean

proc ::aged_sense::liberty::leakage_groups {depth leakage} {
    set text ""
    dict for {vector watts} $leakage {
        set side [dict create]
        foreach literal [split $vector ,] {
            lassign [split $literal =] pin level
            dict set side $pin $level
        }
        append text [line $depth "leakage_power () \{"]
        append text [line [expr {$depth + 1}] "when : [quote [::aged_sense::switch::when $side]] ;"]
        append text [line [expr {$depth + 1}] "value : [leakage_value $watts] ;"]
        append text [line $depth "\}"]
    }
    append text [line $depth "cell_leakage_power : [leakage_value [dict get [::aged_sense::power::summary $leakage] mean]] ;"]
    return $text
}

# The internal_power group of an input pin on slew alone

proc ::aged_sense::liberty::input_power {depth cell slews energies} {
    set text [line $depth "internal_power () \{"]
    foreach edge {rise fall} {
        append text [line [expr {$depth + 1}] "${edge}_power ([quote [power_template_name $cell inputs]]) \{"]
        append text [line [expr {$depth + 2}] "index_1 ([numbers $slews %.8g]) ;"]
        append text [line [expr {$depth + 2}] "values ([numbers [dict get $energies $edge]]) ;"]
        append text [line [expr {$depth + 1}] "\}"]
    }
    append text [line $depth "\}"]
    return $text
}

# The internal_power groups of an arc under its output pin: one for each state, with its when
# where the arc has several, or for an arc of a cell that holds state one group whose tables hold,
# entry by entry, the largest energy of its states

proc ::aged_sense::liberty::arc_power {cell arc measured offsets} {
    lassign [::aged_sense::char::table_axes $measured [list [dict get $arc pin] [dict get $arc output] {} {} [dict get $arc type]]] slews loads
    set template [string map {delay power} [arc_template $cell [::aged_sense::char::arc_name $arc] $slews [shifted $loads [dict get $offsets rise]]]]
    set states [dict get $arc states]
    set text ""
    if {[dict get $arc type] in {rising_edge falling_edge clear preset}} {
        append text [line 3 "internal_power () \{"]
        append text [line 4 "related_pin : [quote [dict get $arc pin]] ;"]
        foreach edge {rise fall} {
            set energies {}
            foreach state $states {
                foreach pair [dict get $state edges] {
                    if {[lindex $pair 1] eq $edge} {
                        set key [::aged_sense::switch::table_key $arc $state $edge]
                        if {![dict exists $measured tables $key energy]} {
                            error "$cell: no measured energy for [join $key " "]"
                        }
                        lappend energies [dict get $measured tables $key energy]
                    }
                }
            }
            if {[llength $energies] > 0} {
                append text [table 4 ${edge}_power $template $slews [shifted $loads [dict get $offsets $edge]] [entrywise_max $energies]]
            }
        }
        append text [line 3 "\}"]
        return $text
    }
    foreach state $states {
        append text [line 3 "internal_power () \{"]
        append text [line 4 "related_pin : [quote [dict get $arc pin]] ;"]
        if {[llength $states] > 1} {
            append text [line 4 "when : [quote [::aged_sense::switch::when [dict get $state side]]] ;"]
        }
        foreach pair [dict get $state edges] {
            set edge [lindex $pair 1]
            set key [::aged_sense::switch::table_key $arc $state $edge]
            if {![dict exists $measured tables $key energy]} {
                error "$cell: no measured energy for [join $key " "]"
            }
            append text [table 4 ${edge}_power $template $slews [shifted $loads [dict get $offsets $edge]] [dict get $measured tables $key energy]]
        }
        append text [line 3 "\}"]
    }
    return $text
}

# A table group; inner is text placed inside it after its values

proc ::aged_sense::liberty::table {depth kind template slews loads rows {inner ""}} {
    set text [line $depth "$kind ([quote $template]) \{"]
    append text [line [expr {$depth + 1}] "index_1 ([numbers $slews %.8g]) ;"]
    append text [line [expr {$depth + 1}] "index_2 ([numbers $loads %.8g]) ;"]
    set quoted {}
    foreach row $rows {
        lappend quoted [numbers $row]
    }
    append text [line [expr {$depth + 1}] "values ([join $quoted ", \\\n[string repeat "    " [expr {$depth + 2}]]"]) ;"]
    append text $inner
    append text [line $depth "\}"]
    return $text
}

# One ecsm_waveform group a slew and load: the crossing times of the ECSM voltage points,
# from the input's threshold crossing

proc ::aged_sense::liberty::waveforms {depth cell slews loads crossings} {
    set text ""
    foreach slew $slews row $crossings {
        foreach load $loads times $row {
            append text [line $depth "ecsm_waveform ([quote [ecsm_template_name $cell]]) \{"]
            append text [line [expr {$depth + 1}] "index_1 ([numbers [list $slew] %.8g]) ;"]
            append text [line [expr {$depth + 1}] "index_2 ([numbers [list $load] %.8g]) ;"]
            append text [line [expr {$depth + 1}] "values ([numbers $times]) ;"]
            append text [line $depth "\}"]
        }
    }
    return $text
}

# Entry by entry, the greatest of several tables

proc ::aged_sense::liberty::entrywise_max {tables} {
    set result [lindex $tables 0]
    foreach other [lrange $tables 1 end] {
        if {[llength $other] != [llength $result]} {
            error "tables to merge differ in size"
        }
        set merged {}
        foreach row $result otherRow $other {
            if {[llength $row] != [llength $otherRow]} {
                error "tables to merge differ in size"
            }
            set mergedRow {}
            foreach a $row b $otherRow {
                lappend mergedRow [expr {max($a, $b)}]
            }
            lappend merged $mergedRow
        }
        set result $merged
    }
    return $result
}

# The index of an edge's tables: the external capacitors plus the written capacitance of that
# edge, for an output that carries one

proc ::aged_sense::liberty::shifted {loads offset} {
    return [lmap load $loads {expr {$load + $offset}}]
}

# Timing groups of one arc
#
# A unate arc with one state per output edge is one group with its waveforms. A unate arc
# with several states is one default group whose tables hold, entry by entry, the slowest of
# its states, without waveforms, and one group per state with its when, its own tables and
# waveforms. A non-unate arc is one group per state, with its when and the sense it has there.
# A disable arc carries delay and transition tables without waveforms. Each table carries the
# axes of its arc.

proc ::aged_sense::liberty::timing_groups {cell arc measured offsets} {
    set states [dict get $arc states]

    # A clock edge's arc is one group, its states giving the output's two edges
    if {[dict get $arc type] in {rising_edge falling_edge}} {
        return [timing_group $cell $arc $states [dict get $arc sense] "" $measured [expr {![merged $arc]}] $offsets]
    }
    if {[dict get $arc sense] eq "non_unate" || [merged $arc]} {
        set text ""
        if {[dict get $arc sense] ne "non_unate"} {
            append text [timing_group $cell $arc $states [dict get $arc sense] "" $measured 0 $offsets]
        }
        foreach state $states {
            append text [timing_group $cell $arc [list $state] [dict get $state sense] \
                [::aged_sense::switch::when [dict get $state side]] $measured 1 $offsets]
        }
        return $text
    }
    return [timing_group $cell $arc $states [dict get $arc sense] "" $measured 1 $offsets]
}

# Whether an arc has more than one state for some output edge

proc ::aged_sense::liberty::merged {arc} {
    set count [dict create]
    foreach state [dict get $arc states] {
        foreach pair [dict get $state edges] {
            dict incr count [lindex $pair 1]
        }
    }
    return [expr {[llength [lsearch -all -inline -not [dict values $count] 1]] > 0}]
}

proc ::aged_sense::liberty::timing_group {cell arc states sense when measured withWaveforms offsets} {
    lassign [::aged_sense::char::table_axes $measured [list [dict get $arc pin] [dict get $arc output] {} {} [dict get $arc type]]] slews loads
    set template [arc_template $cell [::aged_sense::char::arc_name $arc] $slews [shifted $loads [dict get $offsets rise]]]
    set text [line 3 "timing () \{"]
    append text [line 4 "related_pin : [quote [dict get $arc pin]] ;"]
    append text [line 4 "timing_type : [dict get $arc type] ;"]
    append text [line 4 "timing_sense : $sense ;"]
    if {$when ne ""} {
        append text [line 4 "when : [quote $when] ;"]
    }
    set fields [expr {[dict get $arc type] eq "three_state_disable" ? {delay transition} : {delay transition crossings}}]
    foreach edge {rise fall} {
        set found [dict create]
        foreach state $states {
            foreach pair [dict get $state edges] {
                if {[lindex $pair 1] ne $edge} {
                    continue
                }
                set key [::aged_sense::switch::table_key $arc $state $edge]
                if {![dict exists $measured tables $key]} {
                    error "$cell: no measured table for [join $key " "]"
                }
                foreach field $fields {
                    dict lappend found $field [dict get $measured tables $key $field]
                }
            }
        }
        if {[dict size $found] == 0} {
            continue
        }
        set written [shifted $loads [dict get $offsets $edge]]
        append text [table 4 cell_$edge $template $slews $written [entrywise_max [dict get $found delay]]]
        if {[dict exists $found transition]} {
            set inner ""
            if {$withWaveforms && [dict exists $found crossings]} {
                if {[llength [dict get $found crossings]] != 1} {
                    error "$cell: waveforms of [dict get $arc pin] $edge would merge several states"
                }
                set inner [waveforms 5 $cell $slews $written [lindex [dict get $found crossings] 0]]
            }
            append text [table 4 ${edge}_transition $template $slews $written [entrywise_max [dict get $found transition]] $inner]
        }
    }
    append text [line 3 "\}"]
    return $text
}

# A pin's capacitance is the larger of its rise and fall values

proc ::aged_sense::liberty::capacitances {depth measured} {
    set rise [dict get $measured rise]
    set fall [dict get $measured fall]
    set text [line $depth "capacitance : [value [expr {max($rise, $fall)}]] ;"]
    append text [line $depth "rise_capacitance : [value $rise] ;"]
    append text [line $depth "fall_capacitance : [value $fall] ;"]
    return $text
}

# One cell group. The view of a cell whose output carries a capacitance keeps its timing groups
# and pin capacitances, indexes its tables by the external capacitor as signoff runs them, and
# has no power groups.

proc ::aged_sense::liberty::cell {name corner {excluded {}} {view 0}} {
    set record [::aged_sense::cell_record $name]
    set arcs [::aged_sense::arc_record $name]
    set measured [::aged_sense::read_dict [::aged_sense::build_path meas $corner $name.tcl] \
        "measurements of $name at corner $corner (run char_cell first)"]
    set supply [::aged_sense::kit::get power]
    set ground [::aged_sense::kit::get ground]
    set nwell [::aged_sense::kit::get nwell]
    set pwell [::aged_sense::kit::get pwell]

    if {![dict exists $measured power]} {
        error "measurements of $name at corner $corner hold no power"
    }
    set power [dict get $measured power]

    # Offset of each output's tables from the external capacitor, per edge
    set offsets [dict create]
    foreach output [dict get $record outputs] {
        foreach edge {rise fall} {
            dict set offsets $output $edge [expr {$view ? 0.0 : [::aged_sense::char::own_capacitance $name [dict get $measured pincap] $output $edge]}]
        }
    }

    # Templates
    lassign [::aged_sense::kit::cell_axes $name] kitSlews kitLoads
    set text [template $name $kitSlews $kitLoads]
    if {!$view} {
        append text [power_template [power_template_name $name] $kitSlews $kitLoads]
        if {[dict size [dict get $power inputs]] > 0} {
            append text [power_template [power_template_name $name inputs] [dict get $power slews] {}]
        }
    }
    foreach arc [dict get $arcs arcs] {
        if {[left_out $arc $excluded]} {
            continue
        }
        set arcName [::aged_sense::char::arc_name $arc]
        lassign [::aged_sense::char::table_axes $measured [list [dict get $arc pin] [dict get $arc output] {} {} [dict get $arc type]]] slews loads
        set loads [shifted $loads [dict get $offsets [dict get $arc output] rise]]
        if {[arc_template $name $arcName $slews $loads] ne [template_name $name]} {
            append text [delay_template [template_name $name $arcName] $slews $loads]
            if {!$view} {
                append text [power_template [power_template_name $name $arcName] $slews $loads]
            }
        }
    }

    append text [line 1 "cell ([quote $name]) \{"]
    append text [line 2 "area : [format %.4f [::aged_sense::kit::cell_area $name]] ;"]

    # The leakage of a cell that holds state is not measured yet
    if {!$view && [dict size [dict get $power leakage]] > 0} {
        append text [leakage_groups 2 [dict get $power leakage]]
    }
    set clock ""
    if {[dict exists $arcs form]} {
        lassign [::aged_sense::storage::liberty_group [dict get $arcs form]] kind variables attributes
        append text [line 2 "$kind ([join [lmap variable $variables {quote $variable}] ", "]) \{"]
        foreach {attribute value} $attributes {
            append text [line 3 "$attribute : [quote $value] ;"]
        }
        append text [line 2 "\}"]
        set clock [dict get [dict get $arcs form] [expr {$kind eq "ff" ? "clock" : "enable"}]]
    }
    foreach {pin type bias} [list $ground primary_ground $pwell  $pwell pwell ""  $nwell nwell ""  $supply primary_power $nwell] {
        if {$pin eq ""} {
            continue
        }
        append text [line 2 "pg_pin ([quote $pin]) \{"]
        append text [line 3 "pg_type : $type ;"]
        append text [line 3 "voltage_name : [quote $pin] ;"]
        if {$type in {pwell nwell}} {
            append text [line 3 "physical_connection : device_layer ;"]
        } elseif {$bias ne ""} {
            append text [line 3 "related_bias_pin : [quote $bias] ;"]
        }
        append text [line 2 "\}"]
    }
    foreach pin [dict get $record inputs] {
        if {![dict exists $measured pincap $pin]} {
            error "$name: no pin capacitance measured for $pin"
        }
        append text [line 2 "pin ([quote $pin]) \{"]
        append text [line 3 "direction : input ;"]
        if {$pin eq $clock} {
            append text [line 3 "clock : true ;"]
        }
        append text [capacitances 3 [dict get $measured pincap $pin]]
        if {!$view && [dict exists $power inputs $pin]} {
            append text [input_power 3 $name [dict get $power slews] [dict get $power inputs $pin]]
        }
        append text [line 3 "related_power_pin : [quote $supply] ;"]
        append text [line 3 "related_ground_pin : [quote $ground] ;"]
        append text [line 2 "\}"]
    }
    foreach output [dict get $record outputs] {
        append text [line 2 "pin ([quote $output]) \{"]
        append text [line 3 "direction : output ;"]
        append text [line 3 "function : [quote [dict get $arcs functions $output]] ;"]
        if {[dict exists $arcs three_state $output]} {
            if {![dict exists $measured pincap $output]} {
                error "$name: no capacitance measured for the three-state output $output"
            }
            append text [line 3 "three_state : [quote [dict get $arcs three_state $output]] ;"]
            append text [capacitances 3 [dict get $measured pincap $output]]
        }
        append text [line 3 "max_capacitance : [value [lindex $kitLoads end]] ;"]
        append text [line 3 "related_power_pin : [quote $supply] ;"]
        append text [line 3 "related_ground_pin : [quote $ground] ;"]
        foreach arc [dict get $arcs arcs] {
            if {[dict get $arc output] eq $output && ![left_out $arc $excluded]} {
                append text [timing_groups $name $arc $measured [dict get $offsets $output]]
            }
        }
        if {!$view} {
            foreach arc [dict get $arcs arcs] {
                if {[dict get $arc output] eq $output && ![left_out $arc $excluded]} {
                    append text [arc_power $name $arc $measured [dict get $offsets $output]]
                }
            }
        }
        append text [line 2 "\}"]
    }
    append text [line 1 "\}"]
    return $text
}

# Whether an exclusion entry {pin output type ...} names the arc

proc ::aged_sense::liberty::left_out {arc excluded} {
    foreach entry $excluded {
        if {[lrange $entry 0 2] eq [list [dict get $arc pin] [dict get $arc output] [dict get $arc type]]} {
            return 1
        }
    }
    return 0
}

# excluded: cell to its exclusion entries; a cell whose every arc is named is left out whole.
# view: write the view of the cells whose output carries a capacitance, and no other cell.

proc ::aged_sense::liberty::library {corner cells excluded {view 0}} {
    set library [expr {$view ? "aged_sense_view_$corner" : "aged_sense_$corner"}]
    set supplies [::aged_sense::kit::supplies]
    set body ""
    set written {}
    foreach name $cells {
        if {$view && [llength [::aged_sense::grid::loaded_outputs $name]] == 0} {
            continue
        }
        set entries [expr {[dict exists $excluded $name] ? [dict get $excluded $name] : {}}]
        set kept [lmap arc [dict get [::aged_sense::arc_record $name] arcs] {
            if {[left_out $arc $entries]} continue
            set arc
        }]
        if {[llength $kept] == 0} {
            continue
        }
        lappend written $name
        append body [cell $name $corner $entries $view]
    }
    set text "/* Generated by aged-sense write_liberty; do not edit.\n"
    if {[llength $written] == 0} {
        if {$view} {
            error "the view of corner $corner holds no cell: no cell whose output carries a capacitance is written there"
        }
        error "every cell of corner $corner is left out by its exclusion list"
    }
    append text " * Corner $corner, cells [join $written " "].\n"
    append text " * Every table and capacitance comes from the ngspice runs under [::aged_sense::build_path runs $corner],\n"
    append text " * on the netlists in [::aged_sense::build_path netlist $corner]; header attributes and areas are the kit's.\n"
    append text " * Written on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from the measurements of those runs.\n"
    if {$view} {
        append text " * The view of the released library aged_sense_$corner for signoff's arcs check: the same timing\n"
        append text " * groups and pin capacitances, indexed by the capacitor outside the output pin, no power groups.\n"
    } else {
        foreach name $written {
            set own [::aged_sense::kit::own $name]
            if {$own ne ""} {
                append text " * $name is our own twin of [lindex [dict get $own twin] 1], built from the kit's devices since the kit lacks it; its\n"
                append text " *   area is an estimate, the LEF area of [dict get $own source] times [dict get $own area].\n"
            }
        }
        set loaded [lmap name $written {expr {[llength [::aged_sense::grid::loaded_outputs $name]] ? $name : [continue]}}]
        if {[llength $loaded] > 0} {
            append text " * The tables of an output that carries a capacitance ([join $loaded " "]) are indexed by the total\n"
            append text " * net capacitance, as OpenSTA looks them up: the capacitor outside the pin plus the pin's written\n"
            append text " * rise_capacitance for a rising output and fall_capacitance for a falling one.\n"
        }
    }
    set kind [::aged_sense::stress::kind $corner]
    if {$kind ne ""} {
        set stress [::aged_sense::stress::read_file $corner]
        set assumed [dict get $stress assumed]
        set names {-prefactor -tref -exponent -activation -temperature -lifetime -probability -phases}
        lassign [expr {$kind eq "bti" ? {"NBTI- and PBTI-aged" ", both the NBTI and the PBTI coefficient sets,"} : {"NBTI-aged" ""}}] aged sets
        if {$kind eq "bti"} {
            lappend names -pbti
        }
        if {[dict exists $stress loop]} {
            set names [lsearch -all -inline -not -exact $names -temperature]
            lappend names -ambient -rthermal -population -toggles
        }
        append text " * $aged to [format %.4g [dict get $stress years]] years (interval [dict get $stress interval] of [dict get $assumed -intervals]) by set_stress.\n"
        append text " * These stress inputs$sets are assumed, because the kit has no ageing data:\n"
        foreach name $names {
            append text " *   [string range $name 1 end] [dict get $assumed $name]\n"
        }
        if {[dict exists $stress loop]} {
            lassign [dict get $stress loop hottest] hottest temperature
            append text [format " * The stress temperature of each interval is the die temperature of Eq. (3), T = Ta + P Rthermal, of the\n *   population above at its toggle rates; the hottest interval, %d, is at %.2f C.\n" $hottest $temperature]
        }
        foreach kind {pmos nmos} {
            set largest [::aged_sense::stress::largest [dict get $stress cells] $kind]
            if {$largest ne ""} {
                lassign $largest cell device shift
                append text [format " * Largest %s shift %.2f mV, %s of %s.\n" [string toupper $kind] [expr {$shift * 1000}] $device $cell]
            }
        }
    }
    append text " */\n"
    append text "library ([quote $library]) \{\n"
    append text [line 1 "technology (cmos) ;"]
    append text [header $supplies]
    append text $body
    append text "\}\n"
    return $text
}
