# BTI stress model: signal probabilities, Eq. (4) time steps and the threshold shift of every
# PMOS (NBTI) and, where asked, every NMOS (PBTI)
#
# dVth = A(T) SP^n t^n with A(T) = A_ref exp(-Ea/k (1/T - 1/T_ref)), after Eq. (1) and (2) of
# "Workload and temperature dependent evaluation of BTI-induced lifetime degradation in digital
# circuits", Section 1; time steps after its Eq. (4), Section 4. PBTI follows the same law with
# its own coefficients.

namespace eval ::aged_sense::stress {
    variable boltzmann 8.617333262e-5
    variable year 31557600.0
    variable step_tolerance 1e-9
}

# SP of every device: the probability that its gate holds the level that stresses it, 0 for a
# PMOS and 1 for an NMOS, summed exactly over all input vectors

proc ::aged_sense::stress::signal_probabilities {record probabilities} {
    set inputs [dict get $record inputs]
    foreach input $inputs {
        if {![dict exists $probabilities $input]} {
            error "no input probability for [dict get $record name] pin $input"
        }
    }
    set components [::aged_sense::switch::components $record]
    set result [dict create]
    foreach device [dict get $record devices] {
        dict set result [dict get $device name] 0.0
    }
    foreach vector [::aged_sense::switch::vectors $inputs] {
        set weight 1.0
        dict for {pin value} $vector {
            set p [dict get $probabilities $pin]
            set weight [expr {$weight * ($value ? $p : 1.0 - $p)}]
        }
        set values [::aged_sense::switch::evaluate $record $components $vector]
        foreach device [dict get $record devices] {
            set level [dict get $values [dict get $device gate]]
            if {[dict get $device kind] eq "pmos" && $level == 0} {
                dict set result [dict get $device name] [expr {[dict get $result [dict get $device name]] + $weight}]
            }
            if {[dict get $device kind] eq "nmos" && $level == 1} {
                dict set result [dict get $device name] [expr {[dict get $result [dict get $device name]] + $weight}]
            }
        }
    }
    return $result
}

# A(T) at a stress temperature in C, from A_ref at T_ref

proc ::aged_sense::stress::prefactor {reference tref activation temperature} {
    variable boltzmann
    set t [expr {$temperature + 273.15}]
    set r [expr {$tref + 273.15}]
    set value [expr {$reference * exp(-$activation / $boltzmann * (1.0 / $t - 1.0 / $r))}]
    if {$value == Inf} {
        error "set_stress: A(T) at $temperature C from A_ref at $tref C is too large to represent"
    }
    return $value
}

# Timestamps t_1 .. t_N of Eq. (4) in seconds; t_N must equal the lifetime within 1e-9 of it

proc ::aged_sense::stress::timestamps {lifetime intervals} {
    variable step_tolerance
    set lifetime [expr {double($lifetime)}]
    set t 0.0
    set stamps {}
    for {set n 1} {$n <= $intervals} {incr n} {
        set t [expr {$t + 2.0 * $n * $lifetime / ($intervals * ($intervals + 1.0))}]
        lappend stamps $t
    }
    check_end $stamps $lifetime
    return $stamps
}

proc ::aged_sense::stress::check_end {stamps lifetime} {
    variable step_tolerance
    set last [lindex $stamps end]
    if {abs($last - $lifetime) > $step_tolerance * $lifetime} {
        error [format "the last timestamp %.12g s misses the lifetime %.12g s by more than %g of it" $last $lifetime $step_tolerance]
    }
}

# The shift after each interval; the stress of an interval carries over through the equivalent time
#
# prefactors and sps hold A at the stress temperature and the device's SP for every interval. A
# device with SP 0, or under an A(T) of 0, keeps its shift, since recovery is not modelled.

proc ::aged_sense::stress::shifts {prefactors exponent stamps sps} {
    set shift 0.0
    set previous 0.0
    set result {}
    foreach t $stamps sp $sps a $prefactors {
        set shift [step $shift $a $exponent $sp [expr {$t - $previous}]]
        set previous $t
        lappend result $shift
    }
    return $result
}

# The shift after one interval of length dt under A and SP, from the shift before it

proc ::aged_sense::stress::step {shift a exponent sp dt} {
    set rate [expr {$sp > 0 ? $a * pow($sp, $exponent) : 0.0}]
    if {$rate <= 0} {
        return $shift
    }
    set equivalent [expr {pow($shift / $rate, 1.0 / $exponent)}]
    return [expr {$rate * pow($equivalent + $dt, $exponent)}]
}

# A value for each input of a cell from a PIN VALUE list, where * stands for every input not named

proc ::aged_sense::stress::per_input {record given what} {
    set result [dict create]
    foreach input [dict get $record inputs] {
        if {[dict exists $given $input]} {
            dict set result $input [dict get $given $input]
        } elseif {[dict exists $given *]} {
            dict set result $input [dict get $given *]
        } else {
            error "set_stress: no $what for input $input of [dict get $record name]"
        }
    }
    return $result
}

# The probability of each input of a cell from a PIN P list

proc ::aged_sense::stress::cell_probabilities {record given} {
    if {[catch {dict size $given}]} {
        error "set_stress: probabilities must be PIN P pairs, not '$given'"
    }
    set result [per_input $record $given probability]
    dict for {pin p} $given {
        if {![string is double -strict $p] || $p < 0 || $p > 1} {
            error "set_stress: the probability of $pin must lie in 0 to 1, not '$p'"
        }
    }
    return $result
}

# Checks of the stress inputs; every bad value ends with an error before anything is written

proc ::aged_sense::stress::validate {options} {
    foreach name {-prefactor -tref -exponent -activation -temperature -lifetime} {
        if {![string is double -strict [dict get $options $name]]} {
            error "set_stress: $name must be a number, not '[dict get $options $name]'"
        }
    }
    if {[dict get $options -exponent] <= 0} {
        error "set_stress: -exponent n must be positive, not [dict get $options -exponent]"
    }
    if {[dict get $options -prefactor] < 0} {
        error "set_stress: -prefactor must not be negative, not [dict get $options -prefactor]"
    }
    if {[dict get $options -lifetime] <= 0} {
        error "set_stress: -lifetime must be positive, not [dict get $options -lifetime]"
    }
    foreach name {-temperature -tref} {
        if {[dict get $options $name] <= -273.15} {
            error "set_stress: $name must lie above absolute zero, -273.15 C, not [dict get $options $name]"
        }
    }
    set pbti [dict get $options -pbti]
    if {[llength $pbti] > 0} {
        if {[llength $pbti] != 3} {
            error "set_stress: -pbti takes {PREFACTOR EXPONENT ACTIVATION}, not '$pbti'"
        }
        lassign $pbti prefactor exponent activation
        foreach name {prefactor exponent activation} {
            if {![string is double -strict [set $name]]} {
                error "set_stress: the PBTI $name must be a number, not '[set $name]'"
            }
        }
        if {$prefactor < 0} {
            error "set_stress: the PBTI prefactor must not be negative, not $prefactor"
        }
        if {$exponent <= 0} {
            error "set_stress: the PBTI exponent m must be positive, not $exponent"
        }
    }
    set intervals [dict get $options -intervals]
    if {![string is integer -strict $intervals] || $intervals < 1} {
        error "set_stress: -intervals N must be a whole number of at least 1, not '$intervals'"
    }
    if {[llength [dict get $options -stamps]] == 0} {
        error "set_stress: -stamps names no interval"
    }
    foreach stamp [dict get $options -stamps] {
        if {[llength $stamp] != 2} {
            error "set_stress: each stamp is {LABEL INDEX}, not '$stamp'"
        }
        lassign $stamp label index
        if {![regexp {^[A-Za-z0-9]+$} $label]} {
            error "set_stress: stamp label '$label' must be letters and digits"
        }
        if {![string is integer -strict $index] || $index < 1 || $index > $intervals} {
            error "set_stress: stamp $label at interval '$index' lies outside 1 to $intervals"
        }
    }
}

# The aged netlist: every shifted device behind its own gate source, fingers merged where their
# shifts agree
#
# shifts: device to the value of its gate source, which is the shift for a PMOS and minus the
# shift for an NMOS, so that either device is weakened

proc ::aged_sense::stress::aged_netlist {record shifts source stressFile} {
    return [::aged_sense::netlist::corner_netlist $record \
        "generated by set_stress from $source and $stressFile, parallel fingers merged; do not edit" $shifts]
}

# The largest shift of one kind over the devices of a stress report's cells: {cell device shift},
# or nothing when no device of that kind is listed

proc ::aged_sense::stress::largest {cells kind} {
    set largest {}
    dict for {cell devices} $cells {
        dict for {device entry} $devices {
            if {[dict get $entry kind] ne $kind} {
                continue
            }
            if {$largest eq "" || [dict get $entry shift] > [lindex $largest 2]} {
                set largest [list $cell $device [dict get $entry shift]]
            }
        }
    }
    return $largest
}

# The kind of a corner's shifts: bti for both, nbti for the PMOS shift alone, or nothing for the
# fresh corner of its kit

proc ::aged_sense::stress::kind {corner} {
    return [lindex [::aged_sense::kit::parse_corner $corner] 1]
}

# The stress file of an aged corner, refused when another corner wrote it

proc ::aged_sense::stress::read_file {corner} {
    if {[kind $corner] eq ""} {
        error "corner $corner is no aged corner"
    }
    set file [::aged_sense::build_path stress $corner.tcl]
    set stress [::aged_sense::read_dict $file "stress file of corner $corner"]
    if {![dict exists $stress corner] || [dict get $stress corner] ne $corner} {
        error "stress file $file was not written for corner $corner"
    }
    return $stress
}

# The corner of a stamp in the selected kit: both shifts, or the PMOS shift alone

proc ::aged_sense::stress::corner {label pbti} {
    return "[::aged_sense::kit::get corner]_[expr {[llength $pbti] > 0 ? "bti" : "nbti"}]_$label"
}

# Checks of -temperatures, given instead of -temperature or the loop; an empty list gives none

proc ::aged_sense::stress::check_temperatures {options} {
    set temperatures [dict get $options -temperatures]
    if {[catch {llength $temperatures} count]} {
        error "set_stress: -temperatures takes a list of temperatures in C, one for each interval, not '$temperatures'"
    }
    if {$count == 0} {
        return
    }
    if {[dict get $options -ambient] ne ""} {
        error "set_stress: -temperatures and -ambient both set the stress temperatures; give one of them"
    }
    if {$count != [dict get $options -intervals]} {
        error "set_stress: -temperatures gives $count temperatures for [dict get $options -intervals] intervals"
    }
    set n 0
    foreach temperature $temperatures {
        incr n
        if {![string is double -strict $temperature] || $temperature != $temperature} {
            error "set_stress: temperature $n of -temperatures must be a number, not '$temperature'"
        }
        if {$temperature <= -273.15} {
            error "set_stress: temperature $n of -temperatures must lie above absolute zero, -273.15 C, not $temperature"
        }
    }
}

# One run of the model over the cells: SP per interval, shifts at every stamp; an NMOS is listed
# only when PBTI is asked for. Each interval's temperature is -temperature, its entry of
# -temperatures, or with -ambient the die temperature of the loop, whose population's cells are
# aged with the others.

proc ::aged_sense::stress::evaluate {names options} {
    variable year
    validate $options
    check_temperatures $options
    set laws [dict create pmos [list [dict get $options -prefactor] [dict get $options -activation] [dict get $options -exponent]]]
    set pbti [dict get $options -pbti]
    if {[llength $pbti] > 0} {
        lassign $pbti prefactor exponent activation
        dict set laws nmos [list $prefactor $activation $exponent]
    }
    set tref [dict get $options -tref]
    set lifetime [expr {[dict get $options -lifetime] * $year}]
    set intervals [dict get $options -intervals]
    set stamps [timestamps $lifetime $intervals]
    set phases [dict get $options -phases]
    if {[llength $phases] == 0} {
        set phases [list [dict get $options -probability]]
    }
    set loop [expr {[dict get $options -ambient] ne ""}]
    set population [expr {$loop ? [::aged_sense::thermal::population $options] : {}}]
    set aged [lsort -unique [concat $names [dict keys $population]]]

    # Each device's SP in every phase and in every interval
    set devices [dict create]
    set probabilities [dict create]
    foreach name $aged {
        set record [::aged_sense::cell_record $name]
        dict set probabilities $name [cell_probabilities $record [lindex $phases 0]]
        set phaseSps {}
        foreach phase $phases {
            lappend phaseSps [signal_probabilities $record [cell_probabilities $record $phase]]
        }
        foreach device [dict get $record devices] {
            set kind [dict get $device kind]
            if {![dict exists $laws $kind]} {
                continue
            }
            set device [dict get $device name]
            set sps {}
            for {set n 0} {$n < $intervals} {incr n} {
                lappend sps [dict get [lindex $phaseSps [expr {$n % [llength $phaseSps]}]] $device]
            }
            dict set devices $name $device [dict create kind $kind sp [lmap entry $phaseSps {dict get $entry $device}] sps $sps]
        }
    }

    # Stress temperature of every interval
    set records {}
    if {$loop} {
        lassign [::aged_sense::thermal::loop $devices $laws $tref $stamps $population $probabilities $options] devices temperatures records
    } elseif {[llength [dict get $options -temperatures]] > 0} {
        set temperatures [dict get $options -temperatures]
    } else {
        set temperatures [lrepeat $intervals [dict get $options -temperature]]
    }
    set a [dict map {kind law} $laws {
        lassign $law reference activation exponent
        lmap temperature $temperatures {prefactor $reference $tref $activation $temperature}
    }]

    # Shifts under A at each interval's temperature, unless the loop stepped them
    if {!$loop} {
        dict for {name cellDevices} $devices {
            dict for {device entry} $cellDevices {
                set kind [dict get $entry kind]
                dict set devices $name $device shifts \
                    [shifts [dict get $a $kind] [lindex [dict get $laws $kind] 2] $stamps [dict get $entry sps]]
            }
        }
    }
    set cells [dict create]
    foreach name $names {
        dict set cells $name [dict map {device entry} [dict get $devices $name] {dict remove $entry sps}]
    }
    return [dict create a $a temperatures $temperatures stamps $stamps cells $cells loop $records]
}
