# Disable delays against the kit's tables at the kit's grid points, which signoff's reference leaves out
#
#   tclsh checks/disable_kit.tcl CSV

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}

namespace eval ::aged_sense::disablekit {
    # The columns of signoff's reference CSV, so that one reader takes both
    variable columns {cell arc timing_type table index own_ps kit_ps}
}

# Rows of one cell at the fresh corner: each disable delay entry of the kit's grid, ours and the
# kit's in ps. The kit's disable transitions are zero, so they are not compared. The kit indexes
# a three-state output by the total net capacitance, so each kit point is taken at the capacitor
# outside the pin, the kit's point less the kit's capacitance of the pin for that edge.

proc ::aged_sense::disablekit::rows {cell} {
    ::aged_sense::use_cells [list $cell]
    set fresh [::aged_sense::kit::get corner]
    set measured [::aged_sense::read_dict [::aged_sense::build_path meas $fresh $cell.tcl] "measurements of $cell at corner $fresh"]
    set rows {}
    foreach pin [::aged_sense::kit::groups [::aged_sense::kit::liberty_cell $cell] pin] {
        set output [lindex [dict get $pin args] 0]
        foreach timing [::aged_sense::kit::groups [dict get $pin body] timing] {
            set body [dict get $timing body]
            if {[::aged_sense::kit::attribute $body timing_type] ne "three_state_disable"} {
                continue
            }
            set related [::aged_sense::kit::attribute $body related_pin]
            foreach table {cell_rise cell_fall} edge {rise fall} {
                set key [disable_key $measured $related $output $edge]
                set offset [expr {$output in [::aged_sense::grid::loaded_outputs $cell] ? [::aged_sense::kit::pin_capacitance $cell $output $edge] : 0.0}]
                lassign [::aged_sense::char::table_axes $measured $key] slews loads
                set ours [dict get $measured tables $key delay]
                foreach group [::aged_sense::kit::groups $body $table] {
                    set kitSlews [::aged_sense::kit::split_numbers [lindex [::aged_sense::kit::complex [dict get $group body] index_1] 0 0]]
                    set kitLoads [::aged_sense::kit::split_numbers [lindex [::aged_sense::kit::complex [dict get $group body] index_2] 0 0]]
                    set values [lmap row [lindex [::aged_sense::kit::complex [dict get $group body] values] 0] {
                        ::aged_sense::kit::split_numbers $row
                    }]
                    for {set i 0} {$i < [llength $kitSlews]} {incr i} {
                        set row [grid_index $slews [lindex $kitSlews $i] $cell]
                        for {set j 0} {$j < [llength $kitLoads]} {incr j} {
                            set own [lindex $ours $row [grid_index $loads [outside $cell [lindex $kitLoads $j] $offset] $cell]]
                            lappend rows [list $cell $related-$output three_state_disable $table "$i $j" \
                                [format %.4f [expr {$own * 1000}]] [format %.4f [expr {[lindex $values $i $j] * 1000}]]]
                        }
                    }
                }
            }
        }
    }
    return $rows
}

# The measured disable table of an output edge

proc ::aged_sense::disablekit::disable_key {measured pin output edge} {
    foreach key [dict keys [dict get $measured tables]] {
        lassign $key keyPin keyOutput side keyEdge type
        if {$keyPin eq $pin && $keyOutput eq $output && $keyEdge eq $edge && $type eq "three_state_disable"} {
            return $key
        }
    }
    error "measurements of [dict get $measured cell] hold no $edge disable table from $pin to $output"
}

# A kit index point less the pin's capacitance, rounded as the grid rounds it when it builds the
# external axis. Both kits print six digits, so the plain difference can sit a few parts per
# million off our point.

proc ::aged_sense::disablekit::outside {cell load offset} {
    if {$offset == 0} {
        return $load
    }
    return [lindex [::aged_sense::grid::external_loads $cell [dict create rise [list $load] fall {}] \
        [dict create rise $offset fall $offset]] 0]
}

# The position of a kit index point on our axis, which starts from the kit's grid and only grows

proc ::aged_sense::disablekit::grid_index {axis value cell} {
    set index 0
    foreach point $axis {
        if {abs($point - $value) <= 1e-6 * abs($value)} {
            return $index
        }
        incr index
    }
    error "$cell: kit index point $value is not on the measured axis"
}

proc ::aged_sense::disablekit::write {file cells} {
    variable columns
    set lines [list [join $columns ,]]
    foreach cell $cells {
        set record [::aged_sense::arc_record $cell]
        if {[dict size [dict get $record three_state]] == 0} {
            continue
        }
        foreach row [rows $cell] {
            lappend lines [join $row ,]
        }
    }
    if {[llength $lines] == 1} {
        error "no cell of [join $cells " "] has a disable arc to compare"
    }
    ::aged_sense::write_file $file [join $lines \n]\n
    return $file
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    source [file join $root flows cells.tcl]
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh checks/disable_kit.tcl CSV ?CORNER?"
        exit 2
    }
    set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]
    puts "wrote [aged_sense::disablekit::write [lindex $argv 0] [corner_cells $corner]]"
}
