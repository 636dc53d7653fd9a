# Leakage and internal energy of the fresh corner against the kit's tt tables, as figures
#
#   tclsh checks/power_kit.tcl

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}

namespace eval ::aged_sense::powerkit {
    # Sums of rise and fall energy nearer zero than this, in pJ, are compared against it
    variable floor 0.001
}

proc ::aged_sense::powerkit::error_share {ours kit floor} {
    return [expr {abs($ours - $kit) / max(abs($kit), $floor)}]
}

# The class of an arc, as the histograms name them

proc ::aged_sense::powerkit::arc_class {arc} {
    switch -- [dict get $arc type] {
        three_state_enable {return enable}
        three_state_disable {return disable}
        rising_edge - falling_edge {return "clock to output"}
        clear - preset {return "clear or preset"}
    }
    return [expr {[dict get $arc sense] eq "non_unate" ? "non-unate" : "combinational unate"}]
}

# Leakage rows of one cell: each kit state with ours, in W

proc ::aged_sense::powerkit::leakage_rows {cell measured} {
    set rows {}

    # The leakage of a cell that holds state is not measured yet
    if {[::aged_sense::holds_state $cell]} {
        return $rows
    }
    set inputs [dict get [::aged_sense::arc_record $cell] inputs]
    foreach group [::aged_sense::kit::groups [::aged_sense::kit::liberty_cell $cell] leakage_power] {
        set when [::aged_sense::kit::attribute [dict get $group body] when]
        set kit [expr {[::aged_sense::kit::attribute [dict get $group body] value] * 1e-9}]
        foreach vector [::aged_sense::switch::vectors $inputs] {
            if {[::aged_sense::switch::evaluate_function $when $vector]} {
                set ours [dict get $measured power leakage [::aged_sense::switch::vector_text $vector]]
                lappend rows [list $cell $when $ours $kit]
            }
        }
    }
    return $rows
}

# Energy rows of one cell: at each kit grid point of each kit internal_power group under an
# output, the kit's rise plus fall energy and ours, the mean over our states that its when allows.
# The kit splits the load's C VDD^2 between its rise and fall tables, so only the sum is compared.
# The kit's power tables have index points of their own (ebufn_2's loads start at 0.5 fF where
# its timing tables start at 3.25 fF), so ours are looked up there, and a kit point outside our
# axes is not compared.

proc ::aged_sense::powerkit::energy_rows {cell measured} {
    set arcRecord [::aged_sense::arc_record $cell]
    set rows {}
    foreach pin [::aged_sense::kit::groups [::aged_sense::kit::liberty_cell $cell] pin] {
        set output [lindex [dict get $pin args] 0]
        foreach group [::aged_sense::kit::groups [dict get $pin body] internal_power] {
            set body [dict get $group body]
            set related [::aged_sense::kit::attribute $body related_pin]
            set when [::aged_sense::kit::attribute $body when]
            set sums {}
            set indices {}
            foreach edge {rise fall} {
                foreach table [::aged_sense::kit::groups $body ${edge}_power] {
                    set kitSlews [::aged_sense::kit::split_numbers [lindex [::aged_sense::kit::complex [dict get $table body] index_1] 0 0]]
                    set kitLoads [::aged_sense::kit::split_numbers [lindex [::aged_sense::kit::complex [dict get $table body] index_2] 0 0]]
                    set values [lmap row [lindex [::aged_sense::kit::complex [dict get $table body] values] 0] {::aged_sense::kit::split_numbers $row}]
                    lappend sums $values
                    lappend indices [list $kitSlews $kitLoads]
                }
            }

            # A group with a scalar table, as the kit writes for an edge that a clear never
            # causes, has no sum of two tables
            if {[llength $sums] != 2 || [lindex $indices 0] ne [lindex $indices 1]} {
                continue
            }
            foreach arc [dict get $arcRecord arcs] {
                if {[dict get $arc pin] ne $related || [dict get $arc output] ne $output} {
                    continue
                }
                set states [lmap state [dict get $arc states] {
                    if {$when ne "" && ![::aged_sense::switch::evaluate_function $when [dict merge [dict get $state side] [dict create $related 0]]]} continue
                    set state
                }]
                if {[llength $states] == 0} {
                    continue
                }
                lassign [::aged_sense::char::table_axes $measured [list $related $output {} {} [dict get $arc type]]] slews loads
                for {set i 0} {$i < [llength $kitSlews]} {incr i} {
                    set slew [lindex $kitSlews $i]
                    for {set j 0} {$j < [llength $kitLoads]} {incr j} {
                        set load [lindex $kitLoads $j]
                        if {![within $slews $slew] || ![within $loads $load]} {
                            continue
                        }
                        set ours 0.0
                        foreach state $states {
                            foreach pair [dict get $state edges] {
                                set key [::aged_sense::switch::table_key $arc $state [lindex $pair 1]]
                                set value [::aged_sense::table::lookup $slews $loads [dict get $measured tables $key energy] $slew $load]
                                set ours [expr {$ours + $value / [llength $states]}]
                            }
                        }
                        set kit [expr {[lindex $sums 0 $i $j] + [lindex $sums 1 $i $j]}]
                        lappend rows [list $cell [arc_class $arc] $related $when "$i $j" $ours $kit]
                    }
                }
            }
        }
    }
    return $rows
}

proc ::aged_sense::powerkit::within {axis value} {
    return [expr {$value >= [lindex $axis 0] * (1 - 1e-6) && $value <= [lindex $axis end] * (1 + 1e-6)}]
}

proc ::aged_sense::powerkit::median {values} {
    if {[llength $values] == 0} {
        return none
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Median errors: of the leakage over every kit state, and of the energy per arc class

proc ::aged_sense::powerkit::medians {cells} {
    variable floor
    ::aged_sense::use_cells $cells
    set fresh [::aged_sense::kit::get corner]
    set leakage {}
    set energy [dict create]
    foreach cell $cells {
        # The kit has no tables of a cell of our own
        if {[::aged_sense::kit::own $cell] ne ""} {
            continue
        }
        set measured [::aged_sense::read_dict [::aged_sense::build_path meas $fresh $cell.tcl] "measurements of $cell at corner $fresh"]
        foreach row [leakage_rows $cell $measured] {
            lassign $row name when ours kit
            lappend leakage [error_share $ours $kit 1e-15]
        }
        foreach row [energy_rows $cell $measured] {
            lassign $row name class related when index ours kit
            dict lappend energy $class [error_share $ours $kit $floor]
        }
    }
    set result [dict create leakage [list [llength $leakage] [median $leakage]]]
    dict for {class shares} $energy {
        dict set result $class [list [llength $shares] [median $shares]]
    }
    return $result
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    source [file join $root flows cells.tcl]
    set corner [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt"}]
    set result [aged_sense::powerkit::medians [built_cells $corner]]
    dict for {class entry} $result {
        lassign $entry count median
        puts [format "%-20s %5d entries, median error %s" $class $count [expr {$median eq "none" ? "none" : [format %.1f%% [expr {$median * 100}]]}]]
    }
    aged_sense::write_dict [aged_sense::build_path checks $corner power_kit.tcl] \
        "median errors of leakage and internal energy against the kit's tables of corner $corner, written by checks/power_kit.tcl" $result
}
