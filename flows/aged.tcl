# NBTI- and PBTI-aged libraries of a kit's cell set, after its fresh corner
#
#   tclsh flows/aged.tcl STAMP ?JOBS? ?KIT?    STAMP is 1y, 10y, or netlists to write the aged netlists
#                                              alone at the die temperatures of the build's 10-year
#                                              stress file; KIT is sky130hd, the default, or ihp-sg13g2
#
# The kit has no ageing data, so every stress input below is an assumption: the libraries say so.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]
source [file join $root flows die.tcl]
source [file join $root checks heldout.tcl]
source [file join $root checks playback.tcl]
source [file join $root checks onestage.tcl]
source [file join $root checks nets.tcl]

lassign $argv stamp jobs kit
if {$stamp ni {1y 10y netlists} || [llength $argv] > 3} {
    puts stderr "usage: tclsh flows/aged.tcl 1y|10y|netlists ?JOBS? ?KIT?"
    exit 2
}
if {$jobs eq ""} {
    set jobs [aged_sense::default_jobs]
}
if {$kit eq ""} {
    set kit sky130hd
}
aged_sense::kit::select $kit
set fresh [aged_sense::kit::get corner]
set cells [stateless [dict get $cell_sets $kit]]

# Assumed NBTI: SP 0.5 at 125 C would give 50 mV after 10 years, with n 0.2 and Ea 0.1 eV at T_ref
# 25 C; the stress temperature of each interval then comes from the die-temperature loop
set exponent 0.2
set activation 0.1
set temperature 125
set tref 25
set lifetime 10
set intervals 400
set seconds [expr {$lifetime * $aged_sense::stress::year}]
set atStress [expr {0.05 / (pow(0.5, $exponent) * pow($seconds, $exponent))}]
set prefactor [expr {$atStress / [aged_sense::stress::prefactor 1.0 $tref $activation $temperature]}]

# Assumed PBTI: SP_n 0.5 at 125 C would give 20 mV after 10 years, with m 0.2 and Ea_n 0.1 eV
set pbtiExponent 0.2
set pbtiActivation 0.1
set pbtiAtStress [expr {0.02 / (pow(0.5, $pbtiExponent) * pow($seconds, $pbtiExponent))}]
set pbtiPrefactor [expr {$pbtiAtStress / [aged_sense::stress::prefactor 1.0 $tref $pbtiActivation $temperature]}]

# The interval whose timestamp lies nearest one year
set times [aged_sense::stress::timestamps $seconds $intervals]
set nearest 1
for {set n 1} {$n <= $intervals} {incr n} {
    if {abs([lindex $times $n-1] - $aged_sense::stress::year) < abs([lindex $times $nearest-1] - $aged_sense::stress::year)} {
        set nearest $n
    }
}

foreach cell $cells {
    define_cell $cell -netlist cells/$cell.spice -mirror -kit $kit
}
set inputs [list -prefactor $prefactor -pbti [list $pbtiPrefactor $pbtiExponent $pbtiActivation] \
    -probability {* 0.5} -tref $tref -exponent $exponent \
    -activation $activation -temperature $temperature -lifetime $lifetime -intervals $intervals \
    -stamps [list [list 1y $nearest] [list 10y $intervals]]]

# A fault's build does not repeat the loop. The die temperatures are an input of the step a fault
# touches, not what catches it, so they are taken from the 10-year stress file of the copied build.
if {$stamp eq "netlists"} {
    if {[catch {aged_sense::stress::read_file ${fresh}_bti_10y} stress]} {
        puts stderr "flows/aged.tcl netlists takes the die temperatures from the 10-year stress file of the build it copies: $stress"
        exit 1
    }
    if {![dict exists $stress loop intervals]} {
        puts stderr "flows/aged.tcl netlists takes the die temperatures from the loop of [aged_sense::build_path stress ${fresh}_bti_10y.tcl], which holds none (run flows/aged.tcl 10y first, since a netlists build writes that file without its loop)"
        exit 1
    }
    set entries [dict get $stress loop intervals]
    if {[llength $entries] != $intervals || abs([lindex $entries end 1] - $seconds) > 1e-9 * $seconds} {
        puts stderr "the loop of [aged_sense::build_path stress ${fresh}_bti_10y.tcl] runs over [llength $entries] intervals to [lindex $entries end 1] s, not over the $intervals to $seconds s of this flow"
        exit 1
    }
    set_stress $cells {*}$inputs -temperatures [lmap entry $entries {lindex $entry 2}]
    exit 0
}

# The stress temperature of each interval comes from the die-temperature loop of the assumed die
set_stress $cells {*}$inputs -ambient [dict get $die ambient] -rthermal [dict get $die rthermal] \
    -population [die_population $die $fresh] -toggles [dict get $die toggles]

set corner ${fresh}_bti_$stamp
set started [clock milliseconds]
char_cell $cells -corner $corner -jobs $jobs
aged_sense::heldout::run $cells $corner $jobs
aged_sense::playback::run $cells $corner $jobs
aged_sense::onestage::print $corner [aged_sense::onestage::run $cells $corner $jobs]
aged_sense::nets::print $corner [aged_sense::nets::run $cells $corner $jobs]
write_liberty -corner $corner -out build/lib/$corner/aged_sense_$corner.lib
write_liberty -corner $corner -view -out build/view/$corner/aged_sense_view_$corner.lib
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
aged_sense::write_dict [aged_sense::build_path checks $corner flow.tcl] "wall time of flows/aged.tcl $stamp, written by the flow" \
    [dict create seconds $seconds jobs $jobs]
puts [format "corner %s: %.1f s of ngspice, %.1f s wall time at %d jobs" $corner [aged_sense::deck::spent $corner] $seconds $jobs]
