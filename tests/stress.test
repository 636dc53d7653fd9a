# The BTI stress model against hand calculations

source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::aged_sense::build [scratch stress]
set xnor sky130_fd_sc_hd__xnor2_1
define_cell $xnor -netlist cells/$xnor.spice -mirror
set year 31557600.0
set tenYears [expr {10 * $year}]

# The stress file of a stamp of the scratch build, which set_stress keys by its corner
proc stress_file {label} {
    set files [glob -nocomplain -directory [file join $::aged_sense::build stress] *_$label.tcl]
    if {[llength $files] != 1} {
        error "[llength $files] stress files of stamp $label"
    }
    return [lindex $files 0]
}

proc near {a b {relative 1e-9}} {
    return [expr {abs($a - $b) <= $relative * max(abs($a), abs($b), 1e-300)}]
}

test sp-gated-by-input {the xnor2 PMOS gated by A is on with probability 0.9 when P(A) is 0.1} -body {
    set sp [aged_sense::stress::signal_probabilities [aged_sense::cell_record $xnor] {A 0.1 B 0.7}]
    list [format %.6f [dict get $sp Xp_a]] [format %.6f [dict get $sp Xp_nand_a]] [format %.6f [dict get $sp Xp_b]]
} -result {0.900000 0.900000 0.300000}

test sp-gated-by-nand {the PMOS gated by the internal NAND net is on with probability P(A)P(B)} -body {
    set sp [aged_sense::stress::signal_probabilities [aged_sense::cell_record $xnor] {A 0.1 B 0.7}]
    format %.6f [dict get $sp Xp_nand]
} -result 0.070000

test sp-edges {SP is 0 for an input held high and 1 for an input held low} -body {
    set high [aged_sense::stress::signal_probabilities [aged_sense::cell_record $xnor] {A 1 B 0.5}]
    set low [aged_sense::stress::signal_probabilities [aged_sense::cell_record $xnor] {A 0 B 0.5}]
    list [dict get $high Xp_a] [dict get $low Xp_a]
} -result {0.0 1.0}

test sp-nmos-gated-by-input {the xnor2 NMOS gated by A has its gate high with probability 0.1 when P(A) is 0.1} -body {
    set sp [aged_sense::stress::signal_probabilities [aged_sense::cell_record $xnor] {A 0.1 B 0.7}]
    list [format %.6f [dict get $sp Xn_a]] [format %.6f [dict get $sp Xn_nand_a]] [format %.6f [dict get $sp Xn_b]]
} -result {0.100000 0.100000 0.700000}

# The internal NAND net is high unless both inputs are: 1 - 0.1 x 0.7 = 0.93
test sp-nmos-gated-by-nand {the NMOS gated by the internal NAND net has its gate high with probability 1 - P(A)P(B)} -body {
    set sp [aged_sense::stress::signal_probabilities [aged_sense::cell_record $xnor] {A 0.1 B 0.7}]
    format %.6f [dict get $sp Xn_nand]
} -result 0.930000

test steps-end-400 {t_N equals a 10-year lifetime for N = 400 within 1e-9 of it} -body {
    near [lindex [aged_sense::stress::timestamps $tenYears 400] end] $tenYears
} -result 1

test steps-hand {the first and the last intervals are 2 L / (N(N+1)) and 2 N L / (N(N+1))} -body {
    set stamps [aged_sense::stress::timestamps $tenYears 400]
    list [near [lindex $stamps 0] [expr {2.0 * $tenYears / (400 * 401)}]] \
        [near [expr {[lindex $stamps end] - [lindex $stamps end-1]}] [expr {800.0 * $tenYears / (400 * 401)}] 1e-6]
} -result {1 1}

test steps-single {a single interval ends at the lifetime} -body {
    near [lindex [aged_sense::stress::timestamps $tenYears 1] 0] $tenYears
} -result 1

test steps-just-past {a schedule 1.1e-9 past the lifetime fails and one 0.9e-9 past passes} -body {
    list [failure {aged_sense::stress::check_end [list [expr {$tenYears * (1 + 1.1e-9)}]] $tenYears}] \
        [failure {aged_sense::stress::check_end [list [expr {$tenYears * (1 + 0.9e-9)}]] $tenYears}]
} -match glob -result {{the last timestamp * misses the lifetime * by more than 1e-09 of it} {no error}}

test constant-stress {under constant stress the stepped shift is A SP^n t^n at every stamp} -body {
    set a 0.004
    set stamps [aged_sense::stress::timestamps $tenYears 400]
    set shifts [aged_sense::stress::shifts [lrepeat 400 $a] 0.2 $stamps [lrepeat 400 0.7]]
    set bad 0
    foreach t $stamps shift $shifts {
        if {![near $shift [expr {$a * pow(0.7, 0.2) * pow($t, 0.2)}]]} {
            incr bad
        }
    }
    set bad
} -result 0

test zero-sp {a device never stressed does not shift, and one stressed keeps its shift when SP falls to 0} -body {
    set stamps {100.0 200.0 300.0}
    set a {0.004 0.004 0.004}
    list [aged_sense::stress::shifts $a 0.2 $stamps {0 0 0}] \
        [expr {[lindex [aged_sense::stress::shifts $a 0.2 $stamps {1 0 0}] 0] == [lindex [aged_sense::stress::shifts $a 0.2 $stamps {1 0 0}] 2]}]
} -result {{0.0 0.0 0.0} 1}

test time-zero {at t = 0 the shift is 0} -body {
    aged_sense::stress::shifts 0.004 0.2 {0.0} {1}
} -result 0.0

# Phases of SP 0.9 and 0.1 taken in turn, stepped here with the equivalent time written out again
test phases-second-calculation {changing SP between intervals matches a second calculation} -body {
    set a 0.004
    set n 0.2
    set stamps [aged_sense::stress::timestamps $tenYears 6]
    set sps {0.9 0.1 0.9 0.1 0.9 0.1}
    set model [aged_sense::stress::shifts [lrepeat 6 $a] $n $stamps $sps]
    set shift 0.0
    set last 0.0
    set hand {}
    foreach t $stamps sp $sps {
        set equivalent [expr {pow($shift / ($a * pow($sp, $n)), 5.0)}]
        set shift [expr {$a * pow($sp, $n) * pow($equivalent + $t - $last, $n)}]
        set last $t
        lappend hand $shift
    }
    set same 0
    foreach x $model y $hand {
        incr same [near $x $y 1e-12]
    }
    list $same [expr {[lindex $model end] < $a * pow(0.9, $n) * pow($tenYears, $n)}]
} -result {6 1}

# A(T) by hand: Ea 0.1 eV and k 8.617333262e-5 eV/K give exp(-1160.45 (1/358.15 - 1/398.15)) = 0.7222
test prefactor-temperature {a shift tuned to 50 mV at 125 C is 36.1 mV at 85 C} -body {
    set ratio [expr {[aged_sense::stress::prefactor 1.0 25 0.1 85] / [aged_sense::stress::prefactor 1.0 25 0.1 125]}]
    format %.1f [expr {50 * $ratio}]
} -result 36.1

test set-stress-files {set_stress writes the stress file and netlist of every stamp, saying the inputs are assumed} -body {
    set_stress $xnor -prefactor 0.004 -probability {A 0.1 B 0.5} -stamps {{1y 126} {10y 400}}
    set report [aged_sense::read_dict [stress_file 10y] stress]
    set netlist [read_text [file join $::aged_sense::build netlist tt_nbti_10y $xnor.spice]]
    list [dict get $report note] [string match "* generated by set_stress from cells/$xnor.spice and *tt_nbti_10y.tcl*" $netlist] \
        [regexp -all {(?n)^Vshift_} $netlist] [format %.6f [dict get $report cells $xnor Xp_a sp]]
} -result {{assumed stress inputs: the kit has no ageing data} 1 5 0.900000}

# Hand values at 125 C with T_ref 25 C and Ea_n 0.1 eV: A_n(T) = 0.0003 exp(-1160.45 (1/398.15 -
# 1/298.15)) = 0.0003 x 2.6580, times SP_n^0.2 t^0.2 over ten years
test pbti-hand-shift {with -pbti the NMOS shifts equal hand values at SP_n 0.1 and 0.95, and their sources are negative} -body {
    set_stress $xnor -prefactor 0.004 -pbti {0.0003 0.2 0.1} -probability {A 0.1 B 0.5} -stamps {{aged 400}}
    set report [aged_sense::read_dict [stress_file aged] stress]
    set factor [expr {0.0003 * exp(-0.1 / 8.617333262e-5 * (1.0 / 398.15 - 1.0 / 298.15)) * pow($tenYears, 0.2)}]
    set netlist [read_text [file join $::aged_sense::build netlist tt_bti_aged $xnor.spice]]
    regexp {(?n)^Vshift_xn_a xn_a_gate A DC (\S+)$} $netlist -> source
    list [dict get $report corner] [dict get $report cells $xnor Xn_a kind] \
        [near [dict get $report cells $xnor Xn_a shift] [expr {$factor * pow(0.1, 0.2)}] 1e-9] \
        [near [dict get $report cells $xnor Xn_nand shift] [expr {$factor * pow(0.95, 0.2)}] 1e-9] \
        [near $source [expr {-$factor * pow(0.1, 0.2)}] 1e-6] [regexp -all {(?n)^Vshift_} $netlist]
} -result {tt_bti_aged nmos 1 1 1 10}

test nbti-alone {without -pbti no NMOS is listed or shifted, and the corner is tt_nbti_LABEL} -body {
    set_stress $xnor -prefactor 0.004 -probability {A 0.1 B 0.5} -stamps {{alone 400}}
    set report [aged_sense::read_dict [stress_file alone] stress]
    set netlist [read_text [file join $::aged_sense::build netlist tt_nbti_alone $xnor.spice]]
    list [dict get $report corner] [lsort -unique [lmap {device entry} [dict get $report cells $xnor] {dict get $entry kind}]] \
        [regexp -all {(?n)^Vshift_xn} $netlist]
} -result {tt_nbti_alone pmos 0}

# The shift of every device at a stamp of the scratch build
proc stamp_shifts {label} {
    global xnor
    set report [aged_sense::read_dict [stress_file $label] stress]
    return [dict map {device entry} [dict get $report cells $xnor] {dict get $entry shift}]
}

test temperatures-equal {a list of equal temperatures gives the shifts of -temperature at that value} -body {
    set inputs {-prefactor 0.0004 -pbti {0.0003 0.25 0.12} -probability {A 0.1 B 0.5} -intervals 40}
    set_stress $xnor {*}$inputs -temperature 85 -stamps {{fixed13 13} {fixed40 40}}
    set_stress $xnor {*}$inputs -temperatures [lrepeat 40 85] -stamps {{listed13 13} {listed40 40}}
    set same 0
    foreach stamp {13 40} {
        set listed [stamp_shifts listed$stamp]
        dict for {device shift} [stamp_shifts fixed$stamp] {
            incr same [near $shift [dict get $listed $device]]
        }
    }
    set same
} -result 20

# Hand values with A_ref 0.0004 at 25 C and Ea 0.1 eV: A(125 C) = A_ref x 2.6580 and A(45 C) =
# A_ref x 1.2772, SP 0.9, and intervals of 3.333 and 6.667 years. Hotter first, 41.87 mV after the
# first interval is worth t_eq = 130.1 years at 45 C, and the second ends at 42.29 mV. Colder first,
# 20.12 mV is worth 0.08539 years at 125 C, and the second ends at 48.21 mV.
test temperatures-two-intervals {unequal temperatures in either order carry the shift over through the equivalent time} -body {
    lassign [aged_sense::stress::timestamps $tenYears 2] t1 t2
    set result {}
    foreach {label temperatures} {hot {125 45} cold {45 125}} {
        set_stress $xnor -prefactor 0.0004 -probability {A 0.1 B 0.5} -intervals 2 -temperatures $temperatures \
            -stamps [list [list ${label}1 1] [list ${label}2 2]]
        lassign [lmap temperature $temperatures {
            expr {0.0004 * exp(-0.1 / 8.617333262e-5 * (1.0 / ($temperature + 273.15) - 1.0 / 298.15))}
        }] a1 a2
        set first [expr {$a1 * pow(0.9, 0.2) * pow($t1, 0.2)}]
        set equivalent [expr {pow($first / ($a2 * pow(0.9, 0.2)), 1.0 / 0.2)}]
        set second [expr {$a2 * pow(0.9, 0.2) * pow($equivalent + $t2 - $t1, 0.2)}]
        set shift1 [dict get [stamp_shifts ${label}1] Xp_a]
        set shift2 [dict get [stamp_shifts ${label}2] Xp_a]
        lappend result [format %.2f [expr {$shift1 * 1000}]] [format %.4g [expr {$equivalent / $year}]] \
            [format %.2f [expr {$shift2 * 1000}]] [near $shift1 $first] [near $shift2 $second]
    }
    set result
} -result {41.87 130.1 42.29 1 1 20.12 0.08539 48.21 1 1}

# A 10-year stress file as the loop writes it, with five intervals of unequal die temperature. The
# second calculation is the closed form the equivalent-time steps reduce to, dVth = SP^n (sum of
# A_k^(1/n) dt_k)^n.
test temperatures-from-loop-file {the shifts at the die temperatures of a loop's stress file equal a second calculation, and the list is recorded} -setup {
    set ::aged_sense::build [scratch stress-loop]
    file mkdir [file join $::aged_sense::build cells]
    file copy [file join [file dirname $::aged_sense::build] stress cells $xnor.tcl] [file join $::aged_sense::build cells]
    set stamps [aged_sense::stress::timestamps $tenYears 5]
    set intervals {}
    foreach n {1 2 3 4 5} t $stamps temperature {84.1250 86.5000 88.2500 87.0000 85.5000} {
        lappend intervals [list $n $t $temperature 0.61 0.43]
    }
    aged_sense::write_dict [file join $::aged_sense::build stress tt_bti_10y.tcl] "a loop's stress file, written by hand" \
        [dict create corner tt_bti_10y loop [dict create ambient 45 rthermal 40 hottest {3 88.2500} intervals $intervals]]
} -body {
    set temperatures [lmap entry [dict get [aged_sense::stress::read_file tt_bti_10y] loop intervals] {lindex $entry 2}]
    set_stress $xnor -prefactor 0.0004 -pbti {0.0003 0.25 0.12} -probability {A 0.1 B 0.5} -intervals 5 \
        -temperatures $temperatures -stamps {{again 5}}
    set report [aged_sense::read_dict [stress_file again] stress]
    set laws {pmos {0.0004 0.2 0.1} nmos {0.0003 0.25 0.12}}
    set same 0
    dict for {device entry} [dict get $report cells $xnor] {
        lassign [dict get $laws [dict get $entry kind]] reference exponent activation
        set sum 0.0
        set previous 0.0
        foreach t $stamps temperature $temperatures {
            set a [expr {$reference * exp(-$activation / 8.617333262e-5 * (1.0 / ($temperature + 273.15) - 1.0 / 298.15))}]
            set sum [expr {$sum + pow($a, 1.0 / $exponent) * ($t - $previous)}]
            set previous $t
        }
        incr same [near [dict get $entry shift] [expr {pow([dict get $entry sp], $exponent) * pow($sum, $exponent)}]]
    }
    list [dict size [dict get $report cells $xnor]] $same [dict get $report assumed -temperatures]
} -cleanup {
    set ::aged_sense::build [file join [file dirname $::aged_sense::build] stress]
} -result {10 10 {84.1250 86.5000 88.2500 87.0000 85.5000}}

proc shifts_of {pairs} {
    set devices [dict create]
    foreach {device kind shift} $pairs {
        dict set devices $device [dict create kind $kind sp 0.5 shift $shift]
    }
    return $devices
}

test largest-both-orders {the largest shift of a kind is picked from unequal values in either order} -body {
    set first [dict create one [shifts_of {Xp0 pmos 0.040 Xn0 nmos 0.012}] two [shifts_of {Xp1 pmos 0.050 Xn1 nmos 0.018}]]
    set second [dict create two [shifts_of {Xn1 nmos 0.018 Xp1 pmos 0.050}] one [shifts_of {Xn0 nmos 0.012 Xp0 pmos 0.040}]]
    list [aged_sense::stress::largest $first pmos] [aged_sense::stress::largest $second pmos] \
        [aged_sense::stress::largest $first nmos] [aged_sense::stress::largest $second nmos] \
        [aged_sense::stress::largest [dict create one [shifts_of {Xp0 pmos 0.040}]] nmos]
} -result {{two Xp1 0.050} {two Xp1 0.050} {two Xn1 0.018} {two Xn1 0.018} {}}

proc refused {args} {
    global xnor
    set folder [scratch stress-refused]
    set ::aged_sense::build $folder
    foreach part {cells} {
        file mkdir [file join $folder $part]
        file copy [file join [file dirname $folder] stress $part $xnor.tcl] [file join $folder $part]
    }
    set message [failure {set_stress $xnor -prefactor 0.004 {*}$args}]
    set written [llength [glob -nocomplain -directory $folder -types d stress netlist]]
    set ::aged_sense::build [file join [file dirname $folder] stress]
    return [list $message $written]
}

test bad-probability {a probability outside 0 to 1 is refused and nothing is written} -body {
    refused -probability {A 1.2 B 0.5}
} -result {{set_stress: the probability of A must lie in 0 to 1, not '1.2'} 0}

test bad-pbti {a negative PBTI prefactor, a PBTI exponent of 0, a missing coefficient and, with PBTI, a probability of 1.1 are refused} -body {
    list [refused -pbti {-0.0003 0.2 0.1}] [refused -pbti {0.0003 0 0.1}] [refused -pbti {0.0003 0.2}] \
        [refused -pbti {0.0003 0.2 0.1} -probability {A 1.1 B 0.5}]
} -result {{{set_stress: the PBTI prefactor must not be negative, not -0.0003} 0} {{set_stress: the PBTI exponent m must be positive, not 0} 0} {{set_stress: -pbti takes {PREFACTOR EXPONENT ACTIVATION}, not '0.0003 0.2'} 0} {{set_stress: the probability of A must lie in 0 to 1, not '1.1'} 0}}

test bad-exponent {n of zero is refused} -body {
    refused -exponent 0
} -result {{set_stress: -exponent n must be positive, not 0} 0}

test bad-intervals {N below 1 is refused} -body {
    refused -intervals 0
} -result {{set_stress: -intervals N must be a whole number of at least 1, not '0'} 0}

test stamp-past-n {a stamp past N is refused} -body {
    refused -intervals 10 -stamps {{late 11}}
} -result {{set_stress: stamp late at interval '11' lies outside 1 to 10} 0}

test missing-input {a cell input without a probability is refused} -body {
    refused -probability {A 0.5}
} -result {{set_stress: no probability for input B of sky130_fd_sc_hd__xnor2_1} 0}

# Just above absolute zero the stress temperature makes A(T) vanish, and the reference
# temperature makes it overflow, which is refused
test temperatures-absolute-zero {a stress or reference temperature at or below absolute zero is refused, just above it is taken} -body {
    set result {}
    foreach name {-temperature -tref} {
        foreach value {-273.16 -273.15 -273.14} {
            lappend result [refused $name $value]
        }
    }
    set result
} -result {{{set_stress: -temperature must lie above absolute zero, -273.15 C, not -273.16} 0} {{set_stress: -temperature must lie above absolute zero, -273.15 C, not -273.15} 0} {{no error} 2} {{set_stress: -tref must lie above absolute zero, -273.15 C, not -273.16} 0} {{set_stress: -tref must lie above absolute zero, -273.15 C, not -273.15} 0} {{set_stress: A(T) at 125 C from A_ref at -273.14 C is too large to represent} 0}}

test temperatures-refused {a list one entry short, a garbled entry, an entry at absolute zero and the list with -ambient are refused} -body {
    set inputs {-intervals 3 -stamps {{end 3}}}
    list [refused {*}$inputs -temperatures {85 85}] [refused {*}$inputs -temperatures {85 8x5 85}] \
        [refused {*}$inputs -temperatures {85 -273.15 85}] [refused {*}$inputs -temperatures {85 85 85} -ambient 45]
} -result {{{set_stress: -temperatures gives 2 temperatures for 3 intervals} 0} {{set_stress: temperature 2 of -temperatures must be a number, not '8x5'} 0} {{set_stress: temperature 2 of -temperatures must lie above absolute zero, -273.15 C, not -273.15} 0} {{set_stress: -temperatures and -ambient both set the stress temperatures; give one of them} 0}}

test temperatures-empty {an empty -temperatures gives none, so -ambient goes on to its own checks} -body {
    refused -temperatures {} -ambient 45
} -result {{set_stress: with -ambient, -rthermal must be a number, not ''} 0}

test prefactor-zero {a prefactor of zero shifts no device} -body {
    set ::aged_sense::build [scratch stress-zero]
    define_cell $xnor -netlist cells/$xnor.spice
    set_stress $xnor -prefactor 0 -stamps {{zero 400}}
    set report [aged_sense::read_dict [stress_file zero] stress]
    lsort -unique [lmap {device entry} [dict get $report cells $xnor] {dict get $entry shift}]
} -cleanup {
    set ::aged_sense::build [file join [file dirname $::aged_sense::build] stress]
} -result 0.0

test missing-prefactor {set_stress without a prefactor is refused} -body {
    failure {set_stress $xnor}
} -result {set_stress: option -prefactor is required}

cleanupTests
