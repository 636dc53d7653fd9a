# The index of an output that carries a capacitance, and the view library that signoff judges

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks view.tcl]
source [file join $root checks point.tcl]
set ebufn sky130_fd_sc_hd__ebufn_2
set corners {tt tt_bti_10y}

# The library of the measured cells that the one-stage cases write, whose tables the final write
# releases; the view is held to it, since a cell that the nets of the path bench leave out stays
# in the view
proc released {corner} {
    aged_sense::build_path checks $corner onestage measured.lib
}

# The numbers of one complex attribute of a parsed group
proc numbers {group name} {
    aged_sense::kit::split_numbers [join [lindex [aged_sense::kit::complex [dict get $group body] $name] 0] ", "]
}

# A written cell's output pin body
proc output_pin {file cell pin} {
    set body [aged_sense::kit::cell_group [read_text $file] $cell $file]
    foreach group [aged_sense::kit::groups $body pin] {
        if {[lindex [dict get $group args] 0] eq $pin} {
            return [dict get $group body]
        }
    }
    error "$file: $cell has no pin $pin"
}

test external-hand {the external capacitors of each edge are its points less its own capacitance, joined after} -body {
    aged_sense::grid::external_loads hand {rise {0.0055 0.01} fall {0.0084 0.01}} {rise 0.0045 fall 0.0074}
} -result {0.001 0.0026 0.0055}

test external-just-past {an external point at zero or below is refused naming the cell and edge, one just above zero is taken} -body {
    list [failure {aged_sense::grid::external_loads hand {rise {0.0055 0.01} fall {0.0074 0.01}} {rise 0.0045 fall 0.0074}}] \
        [failure {aged_sense::grid::external_loads hand {rise {0.0044 0.01} fall {0.0084 0.01}} {rise 0.0045 fall 0.0074}}] \
        [aged_sense::grid::external_loads hand {rise {0.0055 0.01} fall {0.0074001 0.01}} {rise 0.0045 fall 0.0074}]
} -result {{hand: the kit's fall index point 0.0074 pF less the pin's own fall capacitance 0.0074 pF leaves 0 pF, which is no external capacitor} {hand: the kit's rise index point 0.0044 pF less the pin's own rise capacitance 0.0045 pF leaves -0.0001 pF, which is no external capacitor} {1e-07 0.001 0.0026 0.0055}}

test kit-axes-ebufn {ebufn_2 starts from the kit's index less the kit's Z capacitance of 2.754 fF, and inv_1 from the kit's index} -body {
    lassign [aged_sense::grid::kit_axes $ebufn] slews loads
    lassign [aged_sense::kit::cell_axes $ebufn] kitSlews kitLoads
    lassign [aged_sense::grid::kit_axes sky130_fd_sc_hd__inv_1] inverterSlews inverterLoads
    list [expr {$slews eq $kitSlews}] [lmap load $loads kit $kitLoads {format %.2f [expr {($kit - $load) * 1000}]}] \
        [lindex $loads 0] [expr {$inverterLoads eq [lindex [aged_sense::kit::cell_axes sky130_fd_sc_hd__inv_1] 1]}]
} -result {1 {2.75 2.75 2.75 2.75 2.75 2.75 2.75} 0.0004997 1}

# Whether each of a list of loads less an offset lies on an axis within 2e-9 pF
proc on_axis {loads offset axis} {
    foreach load $loads {
        if {[llength [lmap point $axis {if {abs($load - $offset - $point) <= 2e-9} {set point} else continue}]] != 1} {
            return 0
        }
    }
    return 1
}

# Every delay, transition, waveform and energy table of ebufn_2 at both corners; an energy group
# names no timing type, so its index may match the axes of any arc of its related pin
test written-index-edges {a rising table's index is the external axis plus the rise capacitance, a falling one's plus the fall capacitance, and the two differ} -body {
    set problems {}
    foreach corner $corners {
        set measured [aged_sense::read_dict [aged_sense::build_path meas $corner $ebufn.tcl] measured]
        set pin [output_pin [released $corner] $ebufn Z]
        set own [dict create rise [aged_sense::kit::attribute $pin rise_capacitance] fall [aged_sense::kit::attribute $pin fall_capacitance]]
        if {abs([dict get $own rise] - [dict get $own fall]) < 1e-4} {
            lappend problems "$corner: rise and fall capacitances do not differ"
        }
        set count 0
        foreach group {timing internal_power} {
            foreach entry [aged_sense::kit::groups $pin $group] {
                set body [dict get $entry body]
                set related [aged_sense::kit::attribute $body related_pin]
                set arcs [lsearch -all -inline -glob [dict keys [dict get $measured axes]] $related-Z-*]
                if {$group eq "timing"} {
                    set arcs [list $related-Z-[aged_sense::kit::attribute $body timing_type]]
                }
                foreach kind {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} {
                    set offset [dict get $own [expr {[string match *rise* $kind] ? "rise" : "fall"}]]
                    foreach table [aged_sense::kit::groups $body $kind] {
                        incr count
                        set loads [numbers $table index_2]
                        set matched [lmap arc $arcs {
                            set external [dict get $measured axes $arc loads]
                            expr {[llength $loads] == [llength $external] && [on_axis $loads $offset $external] ? $arc : [continue]}
                        }]
                        if {[llength $matched] == 0} {
                            lappend problems "$corner $related $kind: index_2 $loads less $offset pF is no external axis of [join $arcs " "]"
                        }
                        foreach waveform [aged_sense::kit::groups [dict get $table body] ecsm_waveform] {
                            incr count
                            if {![on_axis [numbers $waveform index_2] $offset [dict get $measured axes [lindex $arcs 0] loads]]} {
                                lappend problems "$corner $related $kind ecsm_waveform at [numbers $waveform index_2] pF"
                            }
                        }
                    }
                }
            }
        }
        if {$count < 100} {
            lappend problems "$corner: only $count tables read"
        }
    }
    set problems
} -result {}

test view-equal {the released libraries and their views hold equal tables, index_2 apart by each edge's written capacitance} -body {
    concat {*}[lmap corner $corners {aged_sense::view::problems [released $corner] [aged_sense::view::path $corner]}]
} -result {}

# The first cell_rise index_2 of ebufn_2 moved down by the fall capacitance in place of the rise one
test view-other-edge {a view whose rising index_2 is off by the fall capacitance fails} -body {
    set text [read_text [aged_sense::view::path tt]]
    set pin [output_pin [released tt] $ebufn Z]
    set rise [aged_sense::kit::attribute $pin rise_capacitance]
    set fall [aged_sense::kit::attribute $pin fall_capacitance]
    set releasedText [read_text [released tt]]
    set at [string first "cell_rise (" $releasedText [string first "cell (\"$ebufn\")" $releasedText]]
    regexp -start $at {index_2 \("([^"]+)"\)} $releasedText -> releasedIndex
    set viewAt [string first "cell_rise (" $text [string first "cell (\"$ebufn\")" $text]]
    regexp -indices -start $viewAt {index_2 \("([^"]+)"\)} $text -> inner
    set shifted [join [lmap load [split $releasedIndex ,] {format %.8g [expr {[string trim $load] - $fall}]}] ", "]
    set file [write_text [file join [scratch view-other-edge] view.lib] [string replace $text {*}$inner $shifted]]
    set problems [aged_sense::view::problems [released tt] $file]
    list [llength $problems] [string match [format "*cell_rise: index_2 * apart by %.8g pF, not the written %.7f pF" $fall $rise] [lindex $problems 0]]
} -result {1 1}

test view-garbled {a missing view, a view without the three-state cell and one with power groups fail} -body {
    set folder [scratch view-garbled]
    set text [read_text [aged_sense::view::path tt]]
    set releasedText [read_text [released tt]]
    set empty [write_text [file join $folder empty.lib] [drop_cell $text $ebufn]]
    set powered [write_text [file join $folder powered.lib] [string map [list "related_power_pin" "internal_power () \{\n\}\nrelated_power_pin"] $text]]
    list [aged_sense::view::problems [released tt] [file join $folder none.lib]] \
        [lindex [aged_sense::view::problems [released tt] $empty] 0] \
        [lsort -unique [aged_sense::view::problems [released tt] $powered]]
} -match glob -result {{{view library not found: */none.lib}} {the view holds cells {}, and the measured cells with a three-state output are {sky130_fd_sc_hd__ebufn_2}} {{sky130_fd_sc_hd__ebufn_2: the view holds internal_power groups}}}

test view-no-power {the view holds no power groups, and the released ebufn_2 does} -body {
    lmap file [list [aged_sense::view::path tt] [released tt]] {
        set body [aged_sense::kit::cell_group [read_text $file] $ebufn $file]
        list [expr {[llength [aged_sense::kit::groups $body leakage_power]] > 0}] \
            [expr {[llength [aged_sense::kit::groups [output_pin $file $ebufn Z] internal_power]] > 0}]
    }
} -result {{0 0} {1 1}}

test point-refused {a point of a table the cell lacks, or of a corner without measurements, is refused} -body {
    list [failure {aged_sense::point::judge tt $ebufn {TE_B Z A=1 rise combinational} 0.5586 0.0008775}] \
        [string match {*not found*} [failure {aged_sense::point::judge tt_nbti_1y $ebufn {TE_B Z A=1 rise three_state_enable} 0.5586 0.0008775}]]
} -result {{sky130_fd_sc_hd__ebufn_2 at tt has no table {TE_B Z A=1 rise combinational}} 1}

# signoff's arcs check of the view at tt missed its ebufn_2 enable slew between points (slew 558.6 ps,
# 0.8775 fF outside Z), where its deck starts the enable from an output stage that is not at rest.
# Our own run of that point stands in, against the table the view writes, within 5% or 2 ps.
test view-enable-stand-in {the enable table of ebufn_2 at signoff's missed point agrees with an arc.sp run there} -body {
    set entries [aged_sense::point::judge tt $ebufn {TE_B Z A=1 rise three_state_enable} 0.5586 0.0008775]
    foreach entry $entries {
        puts [format "ebufn_2 enable rise at 0.5586 ns, 0.0008775 pF outside: %s %.2f ps from the table, %.2f ps run" \
            [dict get $entry figure] [expr {[dict get $entry table] * 1000}] [expr {[dict get $entry run] * 1000}]]
    }
    lmap entry $entries {expr {[dict get $entry ratio] <= 1.0}}
} -result {1 1}

cleanupTests
