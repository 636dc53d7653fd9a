# What the fresh flow wrote: kit differences, the B1 merge, pin capacitance and the library header

source [file join [file dirname [file normalize [info script]]] common.tcl]
set library build/lib/tt/aged_sense_tt.lib
set a21oi sky130_fd_sc_hd__a21oi_1

test kitdiff-files {no flow cell has an unequal function or form, or lacks a kit arc that signoff/pending does not name as unbuilt} -body {
    set pending [read_text signoff/pending]
    set found {}
    foreach cell $flowCells {
        set lines [split [string trim [read_text build/arcs/$cell.kitdiff]] \n]
        if {[llength [lsearch -all -regexp $lines {^function \S+ equal}]] == 0} {
            lappend found "$cell: no function compared"
        }
        set named [unbuilt_arcs $pending $cell]
        foreach line [lsearch -all -inline -regexp $lines {^(function \S+ unequal|three_state \S+ unequal|form unequal|(ff|latch) \S+ unequal|arc kit |kit:)}] {
            if {![regexp {^arc kit (\S+) \S+ (\S+)$} $line -> pin type] || "$pin $type" ni $named} {
                lappend found "$cell: $line"
            }
        }
    }
    set found
} -result {}

test kitdiff-unbuilt {a kit arc that the unbuilt row names is read from it, and one it does not name is not} -body {
    set pending "unbuilt:constraints:cell   the constraint arcs of cell are not built yet: D setup_rising, D hold_rising and CLK min_pulse_width\n"
    list [unbuilt_arcs $pending cell] [unbuilt_arcs $pending other]
} -result {{{D setup_rising} {D hold_rising} {CLK min_pulse_width}} {}}

# Gate area times the oxide capacitance of each bin (toxe 4.148 nm for the nfet, 4.23 nm for the
# pfet_hvt at L 0.15 um in the kit's tt models): 8 x 0.65 x 0.15 and 8 x 1.0 x 0.15 um2. The
# charge over the whole swing is the quantity that gate area gives.
test pincap-hand {inv_8 A charge over the swing is within 10% of gate area times Cox} -body {
    set epsilon [expr {3.9 * 8.854e-12}]
    set hand [expr {(8 * 0.65 * 0.15e-12 * $epsilon / 4.148e-9 + 8 * 1.0 * 0.15e-12 * $epsilon / 4.23e-9) * 1e12}]
    set measured [aged_sense::read_dict build/meas/tt/sky130_fd_sc_hd__inv_8.tcl meas]
    set result {}
    foreach edge {rise fall} {
        set value [dict get $measured pincap A ${edge}_swing]
        if {abs($value - $hand) > 0.1 * $hand} {
            lappend result [format "%s %.5f pF against %.5f pF by hand" $edge $value $hand]
        }
    }
    set result
} -result {}

# A second simulation of inv_1 A: an inv_1, its input ramped at 0.1 ns, drives 30 inv_1 each
# loaded by an inv_1, and again 30 times the written capacitance of the pins' edge. The delays
# agree within 5%, and the other edge's value misses by more than 10% where the pins rise.
proc driver_delays {values} {
    set inverter sky130_fd_sc_hd__inv_1
    set record [aged_sense::cell_record $inverter]
    set vdd [dict get [aged_sense::kit::header_facts] vdd]
    set ramp [expr {[aged_sense::measure::ramp 0.1 rise] * 1e-9}]
    set lines [list "* inv_1 into 30 inv_1 and into 30 times the written capacitance" \
        [aged_sense::deck::model_line [lmap device [dict get $record devices] {dict get $device model}]] \
        ".include \"[file normalize [aged_sense::build_path netlist tt $inverter.spice]]\"" ".temp 25" \
        "Vpower vpower 0 $vdd" "Vground vground 0 0" "Vin in 0 PULSE(0 $vdd 10p $ramp $ramp 1 2)" \
        [aged_sense::deck::instance Xpins $record {A in Y pins}] [aged_sense::deck::instance Xcapacitor $record {A in Y capacitor}] \
        "Cwritten capacitor 0 1f"]
    for {set k 1} {$k <= 30} {incr k} {
        lappend lines [aged_sense::deck::instance Xr$k $record [dict create A pins Y r$k]] [aged_sense::deck::instance Xl$k $record [dict create A r$k Y l$k]]
    }
    lappend lines .control "set num_threads=1"
    foreach {edge input} {rise fall fall rise} {
        lassign [expr {$input eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
        lappend lines "alter @vin\[pulse\] = \[ $from $to 10p $ramp $ramp 1 2 \]" \
            "alter cwritten = [aged_sense::deck::number [expr {30 * [dict get $values $edge] * 1e-12}]]" \
            "tran 1p 3n" "meas tran in_$edge when v(in)=[expr {$vdd / 2}] $input=1" \
            "meas tran pins_$edge when v(pins)=[expr {$vdd / 2}] $edge=LAST" \
            "meas tran capacitor_$edge when v(capacitor)=[expr {$vdd / 2}] $edge=LAST" "destroy all"
    }
    lappend lines .endc .end
    set folder [scratch pincap-driver]
    write_text [file join $folder deck.sp] [join $lines \n]\n
    exec ngspice -b [file join $folder deck.sp] > [file join $folder run.log] 2>@1
    set log [aged_sense::measure::read_log [file join $folder run.log] {[a-z]+_(?:rise|fall)}]
    set delays {}
    foreach edge {rise fall} {
        foreach net {pins capacitor} {
            dict set delays $edge $net [expr {[dict get $log ${net}_$edge] - [dict get $log in_$edge]}]
        }
    }
    return $delays
}

test pincap-driver-match {an inv_1 driving 30 inv_1 A takes as long as into 30 times the written capacitance, and the other edge's value misses} -body {
    set pin [dict get [aged_sense::read_dict build/meas/tt/sky130_fd_sc_hd__inv_1.tcl meas] pincap A]
    set delays [driver_delays [dict create rise [dict get $pin rise] fall [dict get $pin fall]]]
    set swapped [driver_delays [dict create rise [dict get $pin fall] fall [dict get $pin rise]]]
    set result {}
    foreach edge {rise fall} {
        set pins [dict get $delays $edge pins]
        set error [expr {([dict get $delays $edge capacitor] - $pins) / $pins}]
        set other [expr {([dict get $swapped $edge capacitor] - $pins) / $pins}]
        puts [format "inv_1 A pins %s: %.2f ps into the pins, %+.2f%% into the written capacitance, %+.2f%% into the other edge's" \
            $edge [expr {$pins * 1e12}] [expr {$error * 100}] [expr {$other * 100}]]
        lappend result [expr {abs($error) <= 0.05}]
    }
    set rising [dict get $delays rise pins]
    lappend result [expr {abs([dict get $swapped rise capacitor] - $rising) > 0.10 * $rising}]
} -result {1 1 1}

test b1-slowest-state {the written B1 tables hold the slowest of its three states entry by entry} -body {
    set measured [aged_sense::read_dict build/meas/tt/$a21oi.tcl meas]
    set arcs [aged_sense::arc_record $a21oi]
    set problems {}
    foreach arc [dict get $arcs arcs] {
        if {[dict get $arc pin] ne "B1"} {
            continue
        }
        foreach edge {rise fall} {
            set tables [lmap state [dict get $arc states] {dict get $measured tables [aged_sense::switch::table_key $arc $state $edge] delay}]
            set merged [aged_sense::liberty::entrywise_max $tables]
            set differs 0
            foreach table $tables {
                if {$table ne $merged} {
                    incr differs
                }
            }
            if {[llength $tables] != 3 || $differs == 0} {
                lappend problems "$edge: [llength $tables] states, $differs differ from the merge"
            }
            set written [written_table B1 cell_$edge]
            foreach row $merged writtenRow $written {
                foreach value $row writtenValue $writtenRow {
                    if {abs($value - $writtenValue) > 1e-6} {
                        lappend problems "$edge: written $writtenValue, slowest state $value"
                    }
                }
            }
        }
    }
    set problems
} -setup {
    # The values of one table of the a21oi_1 Y pin, read back from the written library
    proc written_table {pin kind} {
        global library a21oi
        set text [read_text $library]
        set cell [string range $text [string first "cell (\"$a21oi\")" $text] end]
        set start [string first "related_pin : \"$pin\"" $cell]
        set table [string first "$kind (" $cell $start]
        set open [string first "values (" $cell $table]
        set close [string first ") ;" $cell $open]
        set rows {}
        foreach quoted [regexp -all -inline {"[^"]*"} [string range $cell $open $close]] {
            lappend rows [split [string map {\" "" " " ""} $quoted] ,]
        }
        return $rows
    }
} -result {}

# A table taken from the kit would hold the kit's value at the kit's own grid points; the
# written axes hold every kit point, since refinement only adds points between them
test no-kit-tables {no written a21oi_1 table holds the kit's value at any of the kit's grid points} -body {
    set ours [aged_sense::kit::cell_group [read_text $library] $a21oi library]
    set compared 0
    set equal {}
    foreach kitPin [aged_sense::kit::groups [aged_sense::kit::liberty_cell $a21oi] pin] {
        foreach kitTiming [aged_sense::kit::groups [dict get $kitPin body] timing] {
            set related [aged_sense::kit::attribute [dict get $kitTiming body] related_pin]
            foreach pin [aged_sense::kit::groups $ours pin] {
                foreach timing [aged_sense::kit::groups [dict get $pin body] timing] {
                    set body [dict get $timing body]
                    if {[aged_sense::kit::attribute $body related_pin] ne $related || [aged_sense::kit::attribute $body when] ne ""} {
                        continue
                    }
                    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                        set kitTable [lindex [aged_sense::kit::groups [dict get $kitTiming body] $kind] 0]
                        set ourTable [lindex [aged_sense::kit::groups $body $kind] 0]
                        if {$kitTable eq "" || $ourTable eq ""} {
                            continue
                        }
                        set axes {}
                        foreach table [list $kitTable $ourTable] {
                            set tableBody [dict get $table body]
                            lappend axes [lmap index {index_1 index_2} {
                                lmap value [aged_sense::kit::split_numbers [lindex [aged_sense::kit::complex $tableBody $index] 0 0]] {format %.6g $value}
                            }] [lmap row [lindex [aged_sense::kit::complex $tableBody values] 0] {aged_sense::kit::split_numbers $row}]
                        }
                        lassign $axes kitAxes kitValues ourAxes ourValues
                        foreach slew [lindex $kitAxes 0] kitRow $kitValues {
                            foreach load [lindex $kitAxes 1] kitValue $kitRow {
                                set i [lsearch -exact [lindex $ourAxes 0] $slew]
                                set j [lsearch -exact [lindex $ourAxes 1] $load]
                                if {$i < 0 || $j < 0} {
                                    error "$related $kind: the written axes lack the kit point $slew ns, $load pF"
                                }
                                incr compared
                                if {[format %.7f $kitValue] eq [format %.7f [lindex $ourValues $i $j]]} {
                                    lappend equal "$related $kind at $slew ns, $load pF"
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    list [expr {$compared >= 3 * 4 * 49}] $equal
} -result {1 {}}

# ABC refuses a table whose index has another length than its template's
test templates-fit {every delay and transition table has as many index points as its template} -body {
    set text [read_text $library]
    set sizes [dict create]
    foreach {whole name first second} [regexp -all -inline {lu_table_template \("([^"]+)"\) \{\s*variable_1[^;]*;\s*variable_2[^;]*;(?:\s*variable_3[^;]*;)?\s*index_1 \("([^"]*)"\) ;\s*index_2 \("([^"]*)"\) ;} $text] {
        dict set sizes $name [list [llength [split $first ,]] [llength [split $second ,]]]
    }
    set tables 0
    set problems {}
    foreach {whole kind name first second} [regexp -all -inline {(cell_rise|cell_fall|rise_transition|fall_transition) \("([^"]+)"\) \{\s*index_1 \("([^"]*)"\) ;\s*index_2 \("([^"]*)"\) ;} $text] {
        incr tables
        set found [list [llength [split $first ,]] [llength [split $second ,]]]
        if {![dict exists $sizes $name] || [dict get $sizes $name] ne $found} {
            lappend problems "$kind of $name: $found points"
        }
    }
    list [expr {$tables > 100}] $problems
} -result {1 {}}

test library-header {the library says it was generated, by what and from which runs} -body {
    set head [join [lrange [split [read_text $library] \n] 0 4] \n]
    list [string match "*Generated by aged-sense write_liberty*" $head] [string match "*ngspice runs under build/runs/tt,*" $head]
} -result {1 1}

test library-thresholds {the header carries the kit's thresholds and units} -body {
    set text [read_text $library]
    lmap name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall input_threshold_pct_rise slew_derate_from_library time_unit nom_voltage} {
        regexp "$name : \[^;\]+;" $text
    }
} -result {1 1 1 1 1 1}

test no-kit-values {no table of the library repeats the kit's values} -body {
    set kitValues [dict create]
    set kit [aged_sense::kit::liberty_cell $a21oi]
    foreach pin [aged_sense::kit::groups $kit pin] {
        foreach timing [aged_sense::kit::groups [dict get $pin body] timing] {
            foreach statement [dict get $timing body] {
                if {[lindex $statement 0] eq "group"} {
                    foreach row [aged_sense::kit::complex [dict get [lindex $statement 1] body] values] {
                        foreach value [split [join $row ,] ,] {
                            dict set kitValues [format %.7f [string trim $value]] 1
                        }
                    }
                }
            }
        }
    }
    set shared 0
    set total 0
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        foreach row [written_table B1 $table] {
            foreach value $row {
                incr total
                incr shared [dict exists $kitValues $value]
            }
        }
    }
    list [expr {$total >= 4 * 49}] $shared
} -result {1 0}

# At slow ramps the 1 to Z delay is negative, as in the kit's own table; tests/threestate.test
# characterises the arc at the middle slew, where it is positive.
test ebufn-disable-loads {the ebufn_2 disable delay and transition are the same at every load, within the convergence bound} -body {
    set measured [aged_sense::read_dict build/meas/tt/sky130_fd_sc_hd__ebufn_2.tcl meas]
    set problems {}
    set count 0
    dict for {key table} [dict get $measured tables] {
        if {[lindex $key 4] ne "three_state_disable"} {
            continue
        }
        incr count
        lassign [aged_sense::char::table_axes $measured $key] slews loads
        foreach field {delay transition} {
            foreach row [dict get $table $field] slew $slews {
                set first [lindex $row 0]
                set last [lindex $row end]
                if {![aged_sense::char::converged [expr {$last - $first}] $first]} {
                    lappend problems [format "%s %s at slew %s: %.5f ns at the lightest load, %.5f ns at the heaviest" $key $field $slew $first $last]
                }
            }
        }
    }
    list $count $problems
} -result {2 {}}

test ebufn-output-capacitance {Z carries a capacitance measured with the driver off} -body {
    set measured [aged_sense::read_dict build/meas/tt/sky130_fd_sc_hd__ebufn_2.tcl meas]
    set z [dict get $measured pincap Z]
    list [expr {[dict get $z rise] > 0.001 && [dict get $z fall] > 0.001}] \
        [string match *TE_B=1 [dict get $z rise_state]] [string match *TE_B=1 [dict get $z fall_state]]
} -result {1 1 1}

# Groups with a when: six of the non-unate xnor2 and mux2i S states, and seventeen states of the
# merged unate arcs (a21oi B1 3, mux2i A0 2 and A1 2, o211ai B1 3 and C1 3, dfrtp_1's clear 4);
# dfrtp_1's clock arc is one group without a when. The groups are read from the library of the
# measured cells that the one-stage cases write before the final one.
test written-groups {the writer gives the senses, whens and three-state groups of the design} -body {
    set text [read_text build/checks/tt/onestage/measured.lib]
    set groups {}
    foreach {whole type sense when} [regexp -all -inline {timing_type : (\S+) ;\s+timing_sense : (\S+) ;\s+(?:when : "([^"]*)" ;)?} $text] {
        lappend groups [list $type $sense $when]
    }
    set whens 0
    foreach group $groups {
        incr whens [expr {[lindex $group 2] ne ""}]
    }
    set expected {{three_state_enable negative_unate {}} {three_state_disable positive_unate {}}}
    list $whens [expr {[lsearch -inline -all $groups {three_state_*}] eq $expected}] [regexp {three_state : "TE_B" ;} $text] \
        [lsearch -inline -all $groups {rising_edge *}]
} -result {23 1 1 {{rising_edge non_unate {}}}}

cleanupTests
