# Die-temperature loop: T = Ta + P(T) Rthermal at every timestamp, after Eq. (3) of "Workload and
# temperature dependent evaluation of BTI-induced lifetime degradation in digital circuits", Section 3

namespace eval ::aged_sense::thermal {
    variable limits {
        temperatures 16
        highest 150.0
        bisections 60
        resolution 1e-4
        confirm_step 0.5
        confirm_bound 0.01
    }
}

proc ::aged_sense::thermal::limit {name} {
    variable limits
    return [dict get $limits $name]
}

# The temperatures of an interval's leakage run, from Ta to the models' highest temperature here

proc ::aged_sense::thermal::temperatures {ambient} {
    set count [limit temperatures]
    set highest [limit highest]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$ambient + ($highest - $ambient) * $k / ($count - 1.0)}]
    }
    return $result
}

# The power at a temperature, with ln P linear in T between the given points

proc ::aged_sense::thermal::power_at {temps powers t} {
    set last [expr {[llength $temps] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        if {$t <= [lindex $temps $k+1] || $k == $last - 1} {
            break
        }
    }
    set t0 [lindex $temps $k]
    set t1 [lindex $temps $k+1]
    set l0 [expr {log([lindex $powers $k])}]
    set l1 [expr {log([lindex $powers $k+1])}]
    return [expr {exp($l0 + ($l1 - $l0) * ($t - $t0) / ($t1 - $t0))}]
}

# The lowest root of Ta + P(T) Rthermal - T between the first and last temperature, by bisection
# inside the first sign change; no sign change means runaway or a die past the models' range

proc ::aged_sense::thermal::root {ambient rthermal temps powers interval} {
    if {[llength $temps] != [llength $powers] || [llength $temps] < 2} {
        error "interval $interval: [llength $temps] temperatures and [llength $powers] powers to find the die temperature from"
    }
    foreach power $powers {
        if {![string is double -strict $power] || $power <= 0} {
            error "interval $interval: a die power of '$power' W is not positive"
        }
    }
    set gap [lmap t $temps p $powers {expr {$ambient + $p * $rthermal - $t}}]
    if {[lindex $gap 0] <= 0} {
        return [lindex $temps 0]
    }
    for {set k 1} {$k < [llength $temps]} {incr k} {
        if {[lindex $gap $k] <= 0} {
            set low [lindex $temps $k-1]
            set high [lindex $temps $k]
            for {set step 0} {$step < [limit bisections] && $high - $low > [limit resolution]} {incr step} {
                set middle [expr {($low + $high) / 2.0}]
                if {$ambient + [power_at $temps $powers $middle] * $rthermal - $middle > 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            return [expr {($low + $high) / 2.0}]
        }
    }
    error [format "interval %s: no die temperature between Ta %.2f C and %.2f C, where Ta + P Rthermal is %.2f C: thermal runaway or a die beyond the models' range" \
        $interval $ambient [lindex $temps end] [expr {$ambient + [lindex $powers end] * $rthermal}]]
}

# The root again from three exact powers around it, which must lie within the bound of the first

proc ::aged_sense::thermal::confirm {ambient rthermal found temps powers interval} {
    set again [root $ambient $rthermal $temps $powers $interval]
    if {abs($again - $found) > [limit confirm_bound]} {
        error [format "interval %s: the die temperature %.4f C from the leakage table and %.4f C from the confirming run differ by more than %g K" \
            $interval $found $again [limit confirm_bound]]
    }
    return $again
}

# The three temperatures of a confirming run around a root, within the table's range

proc ::aged_sense::thermal::around {ambient found} {
    set step [limit confirm_step]
    set low [expr {max($ambient, $found - $step)}]
    set high [expr {min([limit highest], $found + $step)}]
    if {$high - $low < $step} {
        set low [expr {max($ambient, $high - 2 * $step)}]
    }
    return [list $low [expr {($low + $high) / 2.0}] $high]
}

# The hottest interval of a loop's record: {interval T}

proc ::aged_sense::thermal::hottest {records} {
    set hottest {}
    foreach record $records {
        if {$hottest eq "" || [dict get $record temperature] > [lindex $hottest 1]} {
            set hottest [list [dict get $record interval] [dict get $record temperature]]
        }
    }
    if {$hottest eq ""} {
        error "no interval of the loop to take the hottest from"
    }
    return $hottest
}

# Dynamic power of one instance of a cell, in W: each input's toggle rate times its energy per
# toggle, the mean of its two edges over the side states weighted by their probabilities. A
# state that the input sensitises draws the arc's internal energy and, where the output rises, the
# load's C VDD^2; a state that holds the output draws the input pin's energy. Energies are the
# fresh corner's at the kit's middle slew and middle load, which is the load. An output with a
# capacitance of its own charges it too, so its load term is taken at the written index.

proc ::aged_sense::thermal::dynamic_power {cell probabilities toggles} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set arcRecord [::aged_sense::arc_record $cell]
    set fresh [::aged_sense::kit::get corner]
    set measured [::aged_sense::read_dict [::aged_sense::build_path meas $fresh $cell.tcl] \
        "fresh measurements of $cell, whose energies the die-temperature loop takes (characterise $fresh first)"]
    lassign [::aged_sense::grid::kit_axes $cell] slews loads
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    set inputs [dict get $arcRecord inputs]
    set power 0.0
    foreach pin $inputs {
        set rate [dict get $toggles $pin]
        set sensitised [dict create]
        foreach arc [dict get $arcRecord arcs] {
            if {[dict get $arc pin] ne $pin} {
                continue
            }
            foreach state [dict get $arc states] {
                foreach pair [dict get $state edges] {
                    lassign $pair inputEdge outputEdge
                    dict set sensitised [list [::aged_sense::switch::vector_text [dict get $state side]] $inputEdge] \
                        [list $arc $state $outputEdge]
                }
            }
        }
        set others [lsearch -all -inline -not -exact $inputs $pin]
        set energy 0.0
        foreach side [::aged_sense::switch::vectors $others] {
            set weight 1.0
            dict for {input level} $side {
                set p [dict get $probabilities $input]
                set weight [expr {$weight * ($level ? $p : 1.0 - $p)}]
            }
            foreach edge {rise fall} {
                set entry [list [::aged_sense::switch::vector_text $side] $edge]
                if {[dict exists $sensitised $entry]} {
                    lassign [dict get $sensitised $entry] arc state outputEdge
                    set key [::aged_sense::switch::table_key $arc $state $outputEdge]
                    lassign [::aged_sense::char::table_axes $measured $key] arcSlews arcLoads
                    set value [::aged_sense::table::lookup $arcSlews $arcLoads [dict get $measured tables $key energy] $slew $load]
                    if {$outputEdge eq "rise" && [dict get $arc type] ne "three_state_disable"} {
                        set own [::aged_sense::char::own_capacitance $cell [dict get $measured pincap] [dict get $arc output] rise]
                        set value [expr {$value + ($load + $own) * $vdd * $vdd}]
                    }
                } elseif {[dict exists $measured power inputs $pin $edge]} {
                    set value [lindex [dict get $measured power inputs $pin $edge] [lsearch -real -exact $slews $slew]]
                } else {
                    set value 0.0
                }
                set energy [expr {$energy + $weight * $value / 2.0}]
            }
        }
        set power [expr {$power + $rate * $energy * 1e-12}]
    }
    return $power
}

# The weight of an input vector, from each input's probability of being high

proc ::aged_sense::thermal::weight {vector probabilities} {
    set weight 1.0
    dict for {pin level} $vector {
        set p [dict get $probabilities $pin]
        set weight [expr {$weight * ($level ? $p : 1.0 - $p)}]
    }
    return $weight
}

# The run that gives the static power of the population at each temperature, from one ngspice
# run with every cell at its current shifts. Each cell has one instance, and one more with its output held by a
# source where a vector leaves the output floating; each vector sets the inputs and sweeps the
# temperature. A floating output is held at either rail and the two count half each.
#
# population: cell to count; probabilities: cell to {PIN P ...}; sources: cell to the gate source
# of each shifted device; temps: evenly spaced, rising

proc ::aged_sense::thermal::leakage_run {population probabilities sources temps folder} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    file delete -force $folder
    file mkdir $folder
    set models {}
    set includes {}
    set circuit {}
    set control {}
    set points {}
    set serial 0
    set instance 0
    set step [expr {[llength $temps] > 1 ? ([lindex $temps end] - [lindex $temps 0]) / ([llength $temps] - 1.0) : 1.0}]
    dict for {cell count} $population {
        set record [::aged_sense::cell_record $cell]
        lappend models {*}[lmap device [dict get $record devices] {dict get $device model}]
        set netlist [file join $folder $cell.spice]
        ::aged_sense::write_file $netlist [::aged_sense::stress::aged_netlist $record [dict get $sources $cell] \
            [dict get $record netlist] "the loop's current shifts"]
        lappend includes ".include \"[file normalize $netlist]\""
        set instances [dict create]
        foreach entry [::aged_sense::power::leakage_vectors [::aged_sense::arc_record $cell]] {
            lassign $entry vector rail
            set held [expr {$rail ne ""}]
            if {![dict exists $instances $held]} {
                set name [incr instance]
                dict set instances $held $name
                set ports {}
                foreach port [dict get $record ports] {
                    set supply [::aged_sense::deck::rail $port]
                    if {$supply eq "vpower"} {
                        lappend ports supply_$name
                    } elseif {$supply eq "vground"} {
                        lappend ports 0
                    } else {
                        lappend ports ${port}_$name
                    }
                }
                lappend circuit "Vsupply_$name supply_$name 0 [::aged_sense::deck::number $vdd]" "X$name [join $ports " "] $cell"
                foreach pin [dict get $record inputs] {
                    lappend circuit "V${pin}_$name ${pin}_$name 0 0"
                }
                if {$held} {
                    lappend circuit "Vheld_$name [lindex [dict get $record outputs] 0]_$name 0 0"
                }
            }
            set name [dict get $instances $held]
            set id [incr serial]
            dict for {pin high} $vector {
                lappend control "alter v${pin}_$name = [::aged_sense::deck::number [expr {$high ? $vdd : 0}]]"
            }
            if {$held} {
                lappend control "alter vheld_$name = [::aged_sense::deck::number $rail]"
            }
            lappend control "dc temp [::aged_sense::deck::number [lindex $temps 0]] [::aged_sense::deck::number [lindex $temps end]] [::aged_sense::deck::number $step]"
            for {set k 0} {$k < [llength $temps]} {incr k} {
                lappend control "let t${k}_p$id = vsupply_$name#branch\[$k\]" "print t${k}_p$id"
            }
            lappend control "destroy all"
            lappend points $id [expr {$count * ($held ? 0.5 : 1.0) * [weight $vector [dict get $probabilities $cell]]}]
        }
    }
    set lines [list "* aged-sense die-temperature loop: population leakage at [llength $temps] temperatures" \
        [::aged_sense::deck::model_line [lsort -unique $models]] {*}$includes {*}$circuit \
        ".control" {*}[::aged_sense::deck::pre_lines] "set num_threads=1" [::aged_sense::power::leakage_option] {*}$control ".endc" ".end"]
    ::aged_sense::write_file [file join $folder deck.sp] [join $lines \n]\n
    return [list $folder $temps $points]
}

# Start a run of the population's leakage; returns the run, which static_powers reads

proc ::aged_sense::thermal::start {run} {
    global env
    set env(OMP_NUM_THREADS) 1
    set folder [lindex $run 0]
    set pipe [open |[list ngspice -b [file join $folder deck.sp] 2>@1] r]
    return [concat $run [list $pipe]]
}

# The static power at each temperature of a started run, in W

proc ::aged_sense::thermal::static_powers {run} {
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    lassign $run folder temps points pipe
    set log [read $pipe]
    set status [catch {close $pipe} message]
    ::aged_sense::write_file [file join $folder run.log] $log
    if {$status} {
        error "ngspice failed in [file join $folder deck.sp]: $message"
    }
    set values [::aged_sense::measure::read_log [file join $folder run.log] {t[0-9]+_p[0-9]+}]
    set powers {}
    for {set k 0} {$k < [llength $temps]} {incr k} {
        set total 0.0
        foreach {id weight} $points {
            set current [::aged_sense::measure::value $values t${k}_p$id $folder "supply current of point $id at [lindex $temps $k] C"]
            set total [expr {$total - $weight * $current * $vdd}]
        }
        lappend powers $total
    }
    return $powers
}

# The population of the loop, cell to count, after its options are checked; every cell must be
# defined

proc ::aged_sense::thermal::population {options} {
    foreach name {-ambient -rthermal} {
        if {![string is double -strict [dict get $options $name]]} {
            error "set_stress: with -ambient, $name must be a number, not '[dict get $options $name]'"
        }
    }
    if {[dict get $options -ambient] <= -273.15 || [dict get $options -ambient] >= [limit highest]} {
        error "set_stress: -ambient must lie above absolute zero and below [limit highest] C, not [dict get $options -ambient]"
    }
    if {[dict get $options -rthermal] < 0} {
        error "set_stress: -rthermal must not be negative, not [dict get $options -rthermal]"
    }
    set population [dict get $options -population]
    if {[catch {dict size $population} size] || $size == 0} {
        error "set_stress: -population takes CELL COUNT pairs, not '$population'"
    }
    dict for {cell count} $population {
        if {![string is integer -strict $count] || $count < 1} {
            error "set_stress: the count of $cell in -population must be a whole number of at least 1, not '$count'"
        }
        if {![file readable [::aged_sense::build_path cells $cell.tcl]]} {
            error "set_stress: the population names $cell, which is not defined (run define_cell first)"
        }
    }
    set toggles [dict get $options -toggles]
    if {[catch {dict size $toggles}]} {
        error "set_stress: -toggles takes PIN RATE pairs, not '$toggles'"
    }
    dict for {pin rate} $toggles {
        if {![string is double -strict $rate] || $rate < 0} {
            error "set_stress: the toggle rate of $pin must be a number of at least 0, not '$rate'"
        }
    }
    return $population
}

# The toggle rate of each input of a cell from PIN RATE pairs, where * stands for the rest

proc ::aged_sense::thermal::cell_toggles {cell toggles} {
    return [::aged_sense::stress::per_input [::aged_sense::cell_record $cell] $toggles "toggle rate"]
}

# The gate source of each shifted device of a cell, signed so that either kind is weakened

proc ::aged_sense::thermal::sources {cellDevices index} {
    dict map {device entry} $cellDevices {
        set shift [expr {$index < 0 ? 0.0 : [lindex [dict get $entry shifts] $index]}]
        expr {[dict get $entry kind] eq "nmos" ? -$shift : $shift}
    }
}

# The loop over every interval: the die temperature from the population's power with the shifts
# of the interval before, then every device's shift under A at that temperature. Returns the
# devices with their shifts, the temperature of each interval and a record of each.

proc ::aged_sense::thermal::loop {devices laws tref stamps population probabilities options} {
    set ambient [dict get $options -ambient]
    set rthermal [dict get $options -rthermal]
    set dynamic 0.0
    dict for {cell count} $population {
        set dynamic [expr {$dynamic + $count * [dynamic_power $cell [dict get $probabilities $cell] \
            [cell_toggles $cell [dict get $options -toggles]]]}]
    }
    dict for {name cellDevices} $devices {
        dict for {device entry} $cellDevices {
            dict set devices $name $device shifts {}
        }
    }
    set folder [::aged_sense::build_path runs thermal]
    set temps [temperatures $ambient]
    set temperatures {}
    set records {}
    set previous 0.0
    set started [clock milliseconds]
    # The confirming run of an interval goes on beside the table run of the next, which needs only
    # the shifts from the table's root; a confirmation that misses stops the loop all the same
    set table [start [leakage_run $population $probabilities [dict map {cell count} $population {
        sources [dict get $devices $cell] -1
    }] $temps [file join $folder table]]]
    for {set n 1} {$n <= [llength $stamps]} {incr n} {
        set static [static_powers $table]
        set temperature [root $ambient $rthermal $temps [lmap p $static {expr {$p + $dynamic}}] $n]
        set near [around $ambient $temperature]
        set check [start [leakage_run $population $probabilities [dict map {cell count} $population {
            sources [dict get $devices $cell] [expr {$n - 2}]
        }] $near [file join $folder confirm]]]
        lappend temperatures $temperature

        set t [lindex $stamps $n-1]
        dict for {name cellDevices} $devices {
            dict for {device entry} $cellDevices {
                lassign [dict get $laws [dict get $entry kind]] reference activation exponent
                set a [::aged_sense::stress::prefactor $reference $tref $activation $temperature]
                set last [expr {[llength [dict get $entry shifts]] ? [lindex [dict get $entry shifts] end] : 0.0}]
                dict set devices $name $device shifts [concat [dict get $entry shifts] \
                    [::aged_sense::stress::step $last $a $exponent [lindex [dict get $entry sps] $n-1] [expr {$t - $previous}]]]
            }
        }
        set previous $t
        if {$n < [llength $stamps]} {
            set table [start [leakage_run $population $probabilities [dict map {cell count} $population {
                sources [dict get $devices $cell] [expr {$n - 1}]
            }] $temps [file join $folder table]]]
        }
        set exact [static_powers $check]
        confirm $ambient $rthermal $temperature $near [lmap p $exact {expr {$p + $dynamic}}] $n
        lappend records [dict create interval $n seconds $t temperature $temperature \
            static [power_at $near $exact $temperature] dynamic $dynamic]
        if {$n % 50 == 0 || $n == [llength $stamps]} {
            puts [format "die-temperature loop: interval %d of %d at %.2f C, %.1f s" $n [llength $stamps] $temperature \
                [expr {([clock milliseconds] - $started) / 1000.0}]]
            flush stdout
        }
    }
    return [list $devices $temperatures $records]
}

# The loop's part of a stress file: its assumed inputs, the hottest interval, and T and P at
# every timestamp

proc ::aged_sense::thermal::summary {options records} {
    return [dict create ambient [dict get $options -ambient] rthermal [dict get $options -rthermal] \
        population [dict get $options -population] toggles [dict get $options -toggles] hottest [hottest $records] \
        intervals [lmap record $records {
            list [dict get $record interval] [dict get $record seconds] [format %.4f [dict get $record temperature]] \
                [format %.6g [dict get $record static]] [format %.6g [dict get $record dynamic]]
        }]]
}
