# Die-temperature loop: the fixed point, its limits, the hottest interval and the dynamic power

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks mapping.tcl]
source [file join $root flows die.tcl]

# Powers at the loop's temperatures from Ta to 150 C of a die whose power grows e-fold every theta
# kelvin from p0 at Ta, so that ln P is linear in T as the loop interpolates it
proc exponential {ambient p0 theta} {
    set temps [aged_sense::thermal::temperatures $ambient]
    list $temps [lmap t $temps {expr {$p0 * exp(($t - $ambient) / $theta)}}]
}

# ln P is linear in T: halfway through the last interval of {1 2 8} W the power is 4 W, and
# halfway through the first 2^0.5 W
test power-between-points {the power between points, off the grid in the first and the last interval} -body {
    lmap t {5 15 20} {format %.5f [aged_sense::thermal::power_at {0 10 20} {1 2 8} $t]}
} -result {1.41421 4.00000 8.00000}

test rthermal-zero {a thermal resistance of 0 keeps the die at the ambient temperature} -body {
    lassign [exponential 45 2.0 26] temps powers
    aged_sense::thermal::root 45 0 $temps $powers 1
} -result 45.0

# x = T - Ta solves x = Rthermal P0 exp(x / theta) = 5 exp(x / 26), worked by repeated substitution
# from x = 5: 6.060, 6.314, 6.368, 6.389, ... to 6.394 K
test fixed-point-hand {a die of 0.25 W at Ta 25 C that grows e-fold every 26 K, behind 20 K/W, settles at 31.394 C} -body {
    lassign [exponential 25 0.25 26] temps powers
    format %.3f [aged_sense::thermal::root 25 20 $temps $powers 1]
} -result 31.394

# At the root x* = 0.82 theta the loop gain Rthermal dP/dT = x* / theta is 0.82, which needs
# Rthermal P0 = x* exp(-x* / theta) = 9.7512 K; with theta 27 K the root lies 22.14 K above Ta
test loop-gain-0p82 {a loop gain of 0.82 at Ta 85 C settles at 107.14 C} -body {
    lassign [exponential 85 0.97512 27] temps powers
    set found [aged_sense::thermal::root 85 10 $temps $powers 1]
    list [format %.2f $found] [format %.3f [expr {10 * [aged_sense::thermal::power_at $temps $powers $found] / 27}]]
} -result {107.14 0.820}

# No root exists once Rthermal P0 passes theta / e = 9.9327 K; 1% past it the gap stays positive
test runaway-just-past {a die 1% past runaway ends with the error that names the interval and the temperatures} -body {
    lassign [exponential 85 1.00321 27] temps powers
    failure {aged_sense::thermal::root 85 10 $temps $powers 7}
} -match glob -result {interval 7: no die temperature between Ta 85.00 C and 150.00 C, where Ta + P Rthermal is * C: thermal runaway or a die beyond the models' range}

test root-garbled {a power that is not positive, and powers that do not match their temperatures, fail} -body {
    list [failure {aged_sense::thermal::root 25 20 {25 30} {1.0 0} 3}] [failure {aged_sense::thermal::root 25 20 {25 30 35} {1.0 2.0} 3}]
} -result {{interval 3: a die power of '0' W is not positive} {interval 3: 3 temperatures and 2 powers to find the die temperature from}}

# A constant 0.1 W behind 50 K/W from Ta 45.5 C puts the root at 50.5 C
test confirm-bound {a first root 0.009 K from the confirming one is taken, one 0.011 K from it fails} -body {
    list [format %.3f [aged_sense::thermal::confirm 45.5 50 50.491 {50.0 50.5 51.0} {0.1 0.1 0.1} 4]] \
        [failure {aged_sense::thermal::confirm 45.5 50 50.489 {50.0 50.5 51.0} {0.1 0.1 0.1} 4}]
} -match glob -result {50.500 {interval 4: the die temperature 50.4890 C from the leakage table and 50.* C from the confirming run differ by more than 0.01 K}}

test hottest-both-orders {the hottest interval is picked from unequal temperatures in either order} -body {
    set records [list [dict create interval 1 temperature 80.5] [dict create interval 2 temperature 84.25] [dict create interval 3 temperature 83.0]]
    list [aged_sense::thermal::hottest $records] [aged_sense::thermal::hottest [lreverse $records]]
} -result {{2 84.25} {2 84.25}}

test population-undefined {a population naming a cell that is not defined fails with its name} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch thermal-population]
    set result [failure {aged_sense::thermal::population [dict create -ambient 45 -rthermal 40 \
        -population {sky130_fd_sc_hd__nokit_1 100} -toggles {* 5e7}]}]
    set aged_sense::build $saved
    set result
} -result {set_stress: the population names sky130_fd_sc_hd__nokit_1, which is not defined (run define_cell first)}

test ambient-absolute-zero {an ambient at absolute zero is refused, and one just above it is taken} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch thermal-ambient]
    try {
        define_cell sky130_fd_sc_hd__inv_1 -netlist cells/sky130_fd_sc_hd__inv_1.spice
        lmap ambient {-273.15 -273.14} {
            failure {aged_sense::thermal::population [dict create -ambient $ambient -rthermal 40 \
                -population {sky130_fd_sc_hd__inv_1 1} -toggles {* 5e7}]}
        }
    } finally {
        set aged_sense::build $saved
    }
} -result {{set_stress: -ambient must lie above absolute zero and below 150.0 C, not -273.15} {no error}}

test population-garbled {a count below 1 and a negative toggle rate are refused} -body {
    list [failure {aged_sense::thermal::population {-ambient 45 -rthermal 40 -population {sky130_fd_sc_hd__inv_1 0} -toggles {* 5e7}}}] \
        [failure {aged_sense::thermal::population {-ambient 45 -rthermal 40 -population {sky130_fd_sc_hd__inv_1 1} -toggles {* -1}}}]
} -result {{set_stress: the count of sky130_fd_sc_hd__inv_1 in -population must be a whole number of at least 1, not '0'} {set_stress: the toggle rate of * must be a number of at least 0, not '-1'}}

test toggles-per-input {an input without a toggle rate and no * fails with its name, * covers the rest} -body {
    list [failure {aged_sense::thermal::cell_toggles sky130_fd_sc_hd__nand2_1 {B 5e7}}] \
        [aged_sense::thermal::cell_toggles sky130_fd_sc_hd__nand2_1 {B 2e7 * 5e7}]
} -result {{set_stress: no toggle rate for input A of sky130_fd_sc_hd__nand2_1} {A 5e7 B 2e7}}

# The energy per toggle of each kind of the die as a second simulation finds it: the cell with the
# middle index load, its inputs toggled one at a time in a fixed pseudo-random order, 2 ns apart,
# each at the middle index slew; the VPWR energy less the leakage over the run, over the toggles
proc toggle_energy {cell corner seed} {
    set vdd [dict get [aged_sense::kit::header_facts] vdd]
    set record [aged_sense::char::simulation_record $cell [aged_sense::arc_record $cell]]
    lassign [aged_sense::grid::kit_axes $cell] slews loads
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    set inputs [dict get $record inputs]
    set ramp [expr {[aged_sense::measure::ramp $slew rise] * 1e-9}]
    set gap 2e-9
    set count [expr {24 * [llength $inputs]}]
    expr {srand($seed)}
    set levels [dict create]
    set points [dict create]
    foreach pin $inputs {
        dict set levels $pin 0
        dict set points $pin [list 0 0]
    }
    for {set k 1} {$k <= $count} {incr k} {
        set pin [lindex $inputs [expr {int(rand() * [llength $inputs])}]]
        set at [expr {$k * $gap}]
        set from [expr {[dict get $levels $pin] * $vdd}]
        dict set levels $pin [expr {1 - [dict get $levels $pin]}]
        dict lappend points $pin $at $from [expr {$at + $ramp}] [expr {[dict get $levels $pin] * $vdd}]
    }
    set stop [expr {($count + 1) * $gap}]
    set lines {}
    foreach pin $inputs {
        lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [join [lmap value [dict get $points $pin] {aged_sense::deck::number $value}] " "] \]"
    }
    set step [aged_sense::deck::number [expr {0.02 * $ramp}]]
    lappend lines "alter cload = [aged_sense::deck::number [expr {$load * 1e-12}]]" "delete all" "save vpower#branch" \
        "tran $step [aged_sense::deck::number $stop] 0 $step" "meas tran q_p1 integ vpower#branch from=0 to=[aged_sense::deck::number $stop]"
    set folder [scratch thermal-second-$corner-[string map {sky130_fd_sc_hd__ {}} $cell]]
    set netlist [aged_sense::build_path netlist $corner $cell.spice]
    set text [aged_sense::deck::fill arc.sp [aged_sense::deck::cell_mapping $record $corner $netlist second "" \
        [list @POINTS@ [join $lines \n]]]]
    # The inputs of the arc deck are pulse sources; this run drives them as PWL sources instead
    set text [regsub -all -line {^(V\S+ \S+ 0) PULSE\(.*\)$} $text {\1 PWL(0 0 1 0)}]
    aged_sense::deck::prepare $folder $text
    exec ngspice -b [file join $folder deck.sp] > [file join $folder run.log] 2>@1
    set charge [dict get [aged_sense::measure::read_log [file join $folder run.log]] q_p1]
    set measured [aged_sense::read_dict build/meas/$corner/$cell.tcl measured]
    set leakage [dict get [aged_sense::power::summary [dict get $measured power leakage]] mean]
    return [expr {(-$charge * $vdd - $leakage * $stop) / $count}]
}

test dynamic-second-simulation {the die's dynamic power from the fresh energies agrees within 20% with the cells toggling at their rates, fresh and after 10 years} -body {
    set population [die_population $die tt]
    set rate 5e7
    set model 0.0
    set result {}
    foreach corner {tt tt_bti_10y} {
        set simulated 0.0
        dict for {cell count} $population {
            set inputs [dict get [aged_sense::cell_record $cell] inputs]
            if {$corner eq "tt"} {
                set model [expr {$model + $count * [aged_sense::thermal::dynamic_power $cell [dict create {*}[concat {*}[lmap pin $inputs {list $pin 0.5}]]] \
                    [dict create {*}[concat {*}[lmap pin $inputs {list $pin $rate}]]]]}]
            }
            set simulated [expr {$simulated + $count * [llength $inputs] * $rate * [toggle_energy $cell $corner 20261221]}]
        }
        puts [format "die dynamic power: %.4f W from the fresh energies, %.4f W toggled at %s (%+.1f%%)" $model $simulated $corner \
            [expr {100.0 * ($model - $simulated) / $simulated}]]
        lappend result [expr {abs($model - $simulated) <= 0.2 * $simulated}]
    }
    set result
} -result {1 1}

test plot-script {the plot script draws two hand-made loops and refuses a garbled one} -body {
    set folder [scratch thermal-plot]
    write_text [file join $folder a.csv] "interval,years,temperature_c,static_w,dynamic_w\n1,0.01,85.5,1e-6,1.0\n2,10,85.6,2e-6,1.0\n"
    write_text [file join $folder b.csv] "interval,years,temperature_c,static_w,dynamic_w\n1,0.01,eighty,1e-6,1.0\n"
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set good [catch {exec $python scripts/thermal_plot.py [file join $folder loop.png] A [file join $folder a.csv] B [file join $folder a.csv] 2>@1}]
    set bad [catch {exec $python scripts/thermal_plot.py [file join $folder bad.png] A [file join $folder b.csv] 2>@1} message]
    list $good [file exists [file join $folder loop.png]] $bad [string match "*b.csv: a value is not a number*" $message]
} -result {0 1 1 1}

test flow-loop {the 10-year stress file holds the loop at every interval, each within Ta and 150 C, and the library states the die} -body {
    set stress [aged_sense::stress::read_file tt_bti_10y]
    set loop [dict get $stress loop]
    set problems {}
    foreach entry [dict get $loop intervals] {
        lassign $entry interval seconds temperature static dynamic
        if {$temperature < [dict get $die ambient] || $temperature > 150 || $static <= 0 || $dynamic <= 0} {
            lappend problems $entry
        }
    }
    set text [read_text build/lib/tt_bti_10y/aged_sense_tt_bti_10y.lib]
    list [llength [dict get $loop intervals]] $problems [dict get $loop ambient] [dict get $loop rthermal] \
        [regexp {the hottest interval, \d+, is at [0-9.]+ C} $text] [regexp {\*   ambient 45} $text] [regexp {\*   rthermal 40} $text]
} -result {400 {} 45 40 1 1 1}

cleanupTests
