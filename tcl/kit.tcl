# Process kit names and readers for the kit's netlist, Liberty and LEF

namespace eval ::aged_sense::kit {
    # One entry a kit. corner: its fresh corner, whose aged corners are CORNER_bti_LABEL and
    # CORNER_nbti_LABEL; cut: whether decks load a model include cut from the section or the whole
    # section; osdi: compiled models loaded before a deck is read; parameters: device parameters
    # beyond w, l and m that a netlist may carry and the mirror compares; ignored: those of the
    # kit netlist that are not compared; unit: that of W and L in its netlists, which its models
    # take; receiver: the playback bench's receiver; chain: the path bench's chain of every kind, a
    # case of the tests; nets: the path bench's nets with several receivers, a case of the tests,
    # or none; own: cells that the kit lacks, which we derive from a kit cell (below).
    variable kits {
        sky130hd {
            corner tt
            models {sky130A/libs.tech/combined/sky130.lib.spice}
            section tt
            cut 1
            osdi {}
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
                sky130_fd_pr__special_nfet_01v8 nmos
                sky130_fd_pr__pfet_01v8 pmos
                sky130_fd_pr__pfet_01v8_hvt pmos
                sky130_fd_pr__pfet_01v8_lvt pmos
            }
            parameters {}
            ignored {}
            own {}
            unit um
            receiver {cell sky130_fd_sc_hd__nand2_1 pin A side {B 1}}
            chain chain.v
            nets nets.tcl
        }
        ihp-sg13g2 {
            corner sg13g2_typ
            models {ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}
            section mos_tt
            cut 0
            osdi {ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi}
            netlist {ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice}
            liberty {ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib}
            lef {ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef}
            power VDD
            ground VSS
            nwell {}
            pwell {}
            devices {
                sg13_lv_nmos nmos
                sg13_lv_pmos pmos
            }
            parameters {ng}
            ignored {ad as pd ps}
            unit m
            receiver {cell sg13g2_nand2_1 pin A side {B 1}}
            chain chain_sg13g2.v
            nets {}
            own {
                sg13g2_mux2i_1 {
                    source sg13g2_mux2_1 ports {Y A0 A1 S VDD VSS} drop {XP5 XN5} nets {net6 Y}
                    area 1 twin {sky130hd sky130_fd_sc_hd__mux2i_1}
                }
                sg13g2_o211ai_4 {
                    source sg13g2_o21ai_1 ports {Y A1 A2 B1 C1 VDD VSS} fingers 4 stacked {C1 B1}
                    loads sg13g2_inv_4 area 4 twin {sky130hd sky130_fd_sc_hd__o211ai_4}
                }
            }
        }
    }
    variable active sky130hd
    variable cache [dict create]
}

# The kit that the commands work in; a flow selects it before it defines its cells

proc ::aged_sense::kit::select {name} {
    variable kits
    variable active
    if {![dict exists $kits $name]} {
        error "no kit '$name' in the kit table, which holds [join [dict keys $kits] " and "]"
    }
    set active $name
    return $name
}

proc ::aged_sense::kit::name {} {
    variable active
    return $active
}

proc ::aged_sense::kit::names {} {
    variable kits
    return [dict keys $kits]
}

# A corner's kit, its kind of shift and its stamp: {KIT "" ""} for a kit's fresh corner, and
# {KIT bti|nbti LABEL} for one of its aged corners

proc ::aged_sense::kit::parse_corner {corner} {
    variable kits
    dict for {name entry} $kits {
        set fresh [dict get $entry corner]
        if {$corner eq $fresh} {
            return [list $name "" ""]
        }
        if {[string first ${fresh}_ $corner] == 0
                && [regexp {^(n?bti)_([A-Za-z0-9]+)$} [string range $corner [string length ${fresh}_] end] -> kind label]} {
            return [list $name $kind $label]
        }
    }
    error "corner $corner belongs to no kit of the table (fresh corners [join [lmap name [dict keys $kits] {dict get $kits $name corner}] ", "] and their aged corners)"
}

proc ::aged_sense::kit::of_corner {corner} {
    return [lindex [parse_corner $corner] 0]
}

# Select the kit of a corner, which every corner-keyed step calls first

proc ::aged_sense::kit::use_corner {corner} {
    return [select [of_corner $corner]]
}

proc ::aged_sense::kit::get {key} {
    variable kits
    variable active
    return [dict get $kits $active $key]
}

proc ::aged_sense::kit::root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: the kit files of [name] are read from it"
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

# The compiled models a deck loads first, as full paths

proc ::aged_sense::kit::osdi_files {} {
    set files {}
    foreach relative [get osdi] {
        set file [file join [root] $relative]
        if {![file readable $file]} {
            error "compiled model of kit [name] not found: $file"
        }
        lappend files $file
    }
    return $files
}

# Supply and well ports of the kit's cells; a kit without separate wells has two

proc ::aged_sense::kit::supplies {} {
    return [lmap key {power ground nwell pwell} {
        set port [get $key]
        if {$port eq ""} continue
        set port
    }]
}

# An entry of one of the kit's tables by name, or nothing

proc ::aged_sense::kit::entry {table name} {
    set entries [get $table]
    if {![dict exists $entries $name]} {
        return ""
    }
    return [dict get $entries $name]
}

proc ::aged_sense::kit::device_kind {model} {
    return [entry devices $model]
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
    if {![dict exists $cache [name]:header]} {
        set text [slurp [path liberty]]
        set start [string first "library (" $text]
        set open [string first "\{" $text $start]
        set end [regexp -indices -start $open -inline {\n\s*cell\s*\(} $text]
        if {$start < 0 || $open < 0 || $end eq ""} {
            error "kit Liberty [path liberty] has no library header"
        }
        set body [parse_liberty [string range $text [expr {$open + 1}] [lindex $end 0 0]]]
        dict set cache [name]:header $body
    }
    return [dict get $cache [name]:header]
}

proc ::aged_sense::kit::liberty_cell {cell} {
    variable cache
    if {![dict exists $cache [name]:cell:$cell]} {
        dict set cache [name]:cell:$cell [cell_group [slurp [path liberty]] $cell "kit Liberty"]
    }
    return [dict get $cache [name]:cell:$cell]
}

# The parsed body of one cell group of a Liberty text

proc ::aged_sense::kit::cell_group {text cell what} {
    # A kit may write the cell's name without quotes
    if {![regexp -indices "cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)" $text found]} {
        error "$what has no cell $cell"
    }
    set start [lindex $found 0]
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

# A cell of our own that the kit lacks, derived from a kit cell, or nothing. Its entry names the
# source cell and the twin's ports; drop: source devices it leaves out; nets: source nets renamed;
# fingers: a factor on every W and ng; stacked {NEW OLD}: NEW added in series with OLD on the
# output side of the pull-down and beside OLD in the pull-up, at OLD's sizes; loads: the kit cell
# whose load points it starts from; area: a factor on the source's LEF area, an estimate; twin:
# the kit and cell whose function and arcs it is compared with.

proc ::aged_sense::kit::own {cell} {
    return [entry own $cell]
}

# The Liberty cell that a cell's function and arcs are compared with: the kit's own, or for a cell
# of our own the cell of the other kit that it twins, with its kit named

proc ::aged_sense::kit::comparison_cell {cell} {
    set own [own $cell]
    if {$own eq ""} {
        return [list [name] $cell [liberty_cell $cell]]
    }
    lassign [dict get $own twin] kit twin
    set saved [name]
    select $kit
    set failed [catch {liberty_cell $twin} body]
    select $saved
    if {$failed} {
        error $body
    }
    return [list $kit $twin $body]
}

# Index points of the cell's delay tables; a cell of our own takes its source's slews and the
# loads of its load cell

proc ::aged_sense::kit::cell_axes {cell} {
    set own [own $cell]
    if {$own ne ""} {
        set slews [lindex [cell_axes [dict get $own source]] 0]
        set loads [lindex [cell_axes [expr {[dict exists $own loads] ? [dict get $own loads] : [dict get $own source]}]] 1]
        return [list $slews $loads]
    }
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

# Index points of the cell's rise and fall delay tables, from its first timing group that holds
# both: {rise {SLEWS LOADS} fall {SLEWS LOADS}}

proc ::aged_sense::kit::edge_axes {cell} {
    if {[own $cell] ne ""} {
        set axes [cell_axes $cell]
        return [dict create rise $axes fall $axes]
    }
    foreach pin [groups [liberty_cell $cell] pin] {
        foreach timing [groups [dict get $pin body] timing] {
            set found [dict create]
            foreach edge {rise fall} {
                foreach table [groups [dict get $timing body] cell_$edge] {
                    dict set found $edge [list [split_numbers [lindex [complex [dict get $table body] index_1] 0 0]] \
                        [split_numbers [lindex [complex [dict get $table body] index_2] 0 0]]]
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
    set own [own $cell]
    if {$own ne ""} {
        return [expr {[dict get $own area] * [cell_area [dict get $own source]]}]
    }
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
    if {[dict exists $cache [name]:facts]} {
        return [dict get $cache [name]:facts]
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
    dict set cache [name]:facts $facts
    return $facts
}
