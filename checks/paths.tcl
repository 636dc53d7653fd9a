# Path bench: whole paths timed by OpenSTA from our library and by ngspice from transistors
#
#   tclsh checks/paths.tcl ?-chain FILE? CORNER ?CORNER ...?

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}
namespace eval ::aged_sense::paths {
    variable limits {
        share 0.10
        step_share 0.02
        tail 1e-9
    }
    # Input slew (ns) and output load (pF) given to OpenSTA and applied in the decks
    variable stimulus {slew 0.08 load 0.008}
    variable cases [file join [file dirname [file dirname [file normalize [info script]]]] tests cases]
    # Longest paths OpenSTA reports, per group and per endpoint, for the search for a true one
    variable searched 50
    variable pending [file join [file dirname [file dirname [file normalize [info script]]]] signoff pending]
}

if {![namespace exists ::aged_sense::verilog]} {
    source [file join [file dirname [file normalize [info script]]] verilog.tcl]
}
# mapping.tcl sources this file in turn, which finds the namespace above and goes on
if {![namespace exists ::aged_sense::mapping]} {
    source [file join [file dirname [file normalize [info script]]] mapping.tcl]
}

proc ::aged_sense::paths::limit {name} {
    variable limits
    return [dict get $limits $name]
}

# Direction of a pin from the cell record

proc ::aged_sense::paths::direction {cell pin} {
    set record [::aged_sense::cell_record $cell]
    if {$pin in [dict get $record inputs]} {
        return input
    }
    if {$pin in [dict get $record outputs]} {
        return output
    }
    error "$cell has no signal pin $pin"
}

# Chain stages of kinds that a corner does not write are taken out, joining their input net to
# their output net; a port keeps its name

proc ::aged_sense::paths::joined {joins net} {
    while {[dict exists $joins $net]} {
        set net [dict get $joins $net]
    }
    return $net
}

proc ::aged_sense::paths::bypass {design missing} {
    set ports [concat [dict get $design inputs] [dict get $design outputs]]
    set joins [dict create]
    set kept {}
    foreach entry [dict get $design instances] {
        lassign $entry instance cell pins
        if {$cell ni $missing} {
            lappend kept $entry
            continue
        }
        set inputs {}
        set output ""
        dict for {pin net} $pins {
            set net [joined $joins $net]
            if {[direction $cell $pin] eq "output"} {
                set output $net
            } elseif {![::aged_sense::verilog::constant $net]} {
                lappend inputs $net
            }
        }
        if {[llength $inputs] != 1 || $output eq ""} {
            error "instance $instance ($cell) is no chain stage: one signal input and one output are needed to take it out"
        }
        set input [lindex $inputs 0]
        if {$input in $ports && $output in $ports} {
            error "instance $instance ($cell) joins two ports and cannot be taken out"
        }
        if {$output in $ports} {
            dict set joins $input $output
        } else {
            dict set joins $output $input
        }
    }
    set kept [lmap entry $kept {
        lassign $entry instance cell pins
        list $instance $cell [dict map {pin net} $pins {joined $joins $net}]
    }]
    return [dict replace $design instances $kept]
}

proc ::aged_sense::paths::corner_library {corner} {
    set library [::aged_sense::mapping::library_path $corner]
    if {![file readable $library]} {
        error "library not found: $library"
    }
    return $library
}

# An instance input with no timing arc in the library, or a cell the library lacks, cannot be timed

proc ::aged_sense::paths::unarced_inputs {design library} {
    set cells [::aged_sense::mapping::library_cells $library]
    set problems {}
    foreach entry [dict get $design instances] {
        lassign $entry instance cell pins
        if {![dict exists $cells $cell]} {
            lappend problems "instance $instance: $library has no cell $cell"
            continue
        }
        lappend problems {*}[::aged_sense::mapping::inputs_without_arcs $entry $cells $library]
    }
    return $problems
}

# The pending row that names a cell left out at a corner

proc ::aged_sense::paths::pending_row {cell corner} {
    variable pending
    set key aged-sense:liberty:$cell/$corner/present
    foreach line [split [::aged_sense::read_text $pending "pending list"] \n] {
        if {[regexp {^(\S+)\s+\S} $line -> pattern] && [string match $pattern $key]} {
            return $pattern
        }
    }
    return ""
}

# OpenSTA: one script, its log, and the report; a warning or an error fails

proc ::aged_sense::paths::sta {library netlist top stimulus cases command folder name} {
    set lines [list "read_liberty [file normalize $library]" "read_verilog [file normalize $netlist]" "link_design $top" \
        "set_input_transition [dict get $stimulus slew] \[all_inputs\]" "set_load [dict get $stimulus load] \[all_outputs\]"]
    dict for {port value} $cases {
        lappend lines "set_case_analysis $value \[get_ports {$port}\]"
    }
    lappend lines "$command -unconstrained -path_delay max -fields {slew cap input_pins} -digits 5 -format full"
    set script [file join $folder $name.sta.tcl]
    ::aged_sense::write_file $script [join $lines \n]\n
    set status [catch {exec sta -no_splash -no_init -exit $script 2>@1} report]
    ::aged_sense::write_file [file join $folder $name.sta.log] $report\n
    if {$status || [regexp -line {^(Error|Warning)} $report]} {
        error "OpenSTA did not time $netlist cleanly with $library (log [file join $folder $name.sta.log])"
    }
    return $report
}

# The points of one path report, and its stages from an instance input to its output

proc ::aged_sense::paths::read_path {report} {
    set points {}
    foreach line [split $report \n] {
        if {[regexp {^\s*(?:([0-9.eE+-]+)\s+)?([0-9.eE+-]+)\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$} \
                $line -> cap slew delay time edge name cell]} {
            lappend points [dict create name $name cell $cell edge [expr {$edge eq "^" ? "rise" : "fall"}] \
                cap $cap slew $slew delay $delay time $time]
        }
    }
    if {[llength $points] < 2 || ![regexp {(-?[0-9.]+)\s+data arrival time} $report -> arrival]} {
        error "OpenSTA reported no path: [string range $report 0 400]"
    }
    set first [lindex $points 0]
    set last [lindex $points end]
    if {[string first / [dict get $first name]] >= 0 || [string first / [dict get $last name]] >= 0} {
        error "the path does not run from a port to a port: [dict get $first name] to [dict get $last name]"
    }
    set stages {}
    for {set k 1} {$k < [llength $points] - 2} {incr k 2} {
        set in [lindex $points $k]
        set out [lindex $points $k+1]
        lassign [split [dict get $in name] /] instance from
        lassign [split [dict get $out name] /] outInstance to
        if {$instance ne $outInstance || $to eq ""} {
            error "the path report pairs [dict get $in name] with [dict get $out name]"
        }
        lappend stages [dict create instance $instance cell [dict get $in cell] from $from to $to \
            from_edge [dict get $in edge] edge [dict get $out edge] \
            delay [expr {[dict get $out time] - [dict get $in time]}] slew [dict get $out slew] cap [dict get $out cap]]
    }
    return [dict create start [dict get $first name] start_edge [dict get $first edge] start_slew [dict get $first slew] \
        end [dict get $last name] edge [dict get $last edge] arrival $arrival stages $stages]
}

proc ::aged_sense::paths::spice_net {net} {
    switch -- $net {
        1'b0 {return vground}
        1'b1 {return vpower}
    }
    return n_[regsub -all {[^A-Za-z0-9_]} $net _]
}

# Nets along a path: the start port, then each stage's output net

proc ::aged_sense::paths::path_nets {design path} {
    set nets [list [dict get $path start]]
    foreach stage [dict get $path stages] {
        set entry [lsearch -inline -index 0 -exact [dict get $design instances] [dict get $stage instance]]
        if {$entry eq ""} {
            error "the path runs through instance [dict get $stage instance], which the netlist lacks"
        }
        lappend nets [dict get [lindex $entry 2] [dict get $stage to]]
    }
    return $nets
}

# Deck of one path and input edge: the whole netlist from the corner's transistors, the start
# port ramped, the other inputs held, every output loaded

proc ::aged_sense::paths::deck {design path stimulus held corner run} {
    set facts [::aged_sense::kit::header_facts]
    set vdd [dict get $facts vdd]
    set edge [dict get $path start_edge]
    set ramp [expr {[::aged_sense::measure::ramp [dict get $stimulus slew] $edge] * 1e-9}]
    set start [::aged_sense::deck::setting start]

    # Sources and loads
    set startNet [spice_net [dict get $path start]]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    set lines [list "Vstart $startNet 0 PWL(0 $from [::aged_sense::deck::number $start] $from [::aged_sense::deck::number [expr {$start + $ramp}]] $to)"]
    foreach port [dict get $design inputs] {
        if {$port eq [dict get $path start]} {
            continue
        }
        if {![dict exists $held $port]} {
            error "input $port has no level while [dict get $path start] switches"
        }
        lappend lines "Vheld_[spice_net $port] [spice_net $port] 0 [expr {[dict get $held $port] ? $vdd : 0}]"
    }
    foreach port [dict get $design outputs] {
        if {[dict get $stimulus load] > 0} {
            lappend lines "Cload_[spice_net $port] [spice_net $port] 0 [::aged_sense::deck::number [expr {[dict get $stimulus load] * 1e-12}]]"
        }
    }

    # Instances
    set devices {}
    set netlists {}
    foreach entry [dict get $design instances] {
        lassign $entry instance cell pins
        set record [::aged_sense::cell_record $cell]
        lappend lines [::aged_sense::deck::instance X$instance $record [dict map {pin net} $pins {spice_net $net}]]
        lappend devices {*}[lmap device [dict get $record devices] {dict get $device model}]
        lappend netlists [::aged_sense::build_path netlist $corner $cell.spice]
    }
    set netlists [lsort -unique $netlists]
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            error "netlist of corner $corner not found: $netlist"
        }
    }

    set edges [concat [list $edge] [lmap stage [dict get $path stages] {dict get $stage edge}]]
    set measures [crossing_measures [lmap net [path_nets $design $path] {spice_net $net}] $edges]
    set slews [concat [list [dict get $stimulus slew]] [lmap stage [dict get $path stages] {dict get $stage slew}]]
    set step [expr {[limit step_share] * min($ramp, [::tcl::mathfunc::min {*}$slews] * 1e-9)}]
    set stop [expr {$start + $ramp + 2.0 * [dict get $path arrival] * 1e-9 + [limit tail]}]
    return [::aged_sense::deck::fill path.sp [list @RUN@ $run @DESIGN@ [dict get $design top] @START@ [dict get $path start] \
        @EDGE@ $edge @CORNER@ $corner @MODELS@ [::aged_sense::deck::model_line [lsort -unique $devices]] \
        @NETLISTS@ [join [lmap netlist $netlists {format ".include \"%s\"" [file normalize $netlist]}] \n] \
        @TEMP@ [::aged_sense::deck::number [dict get $facts temperature]] \
        @RELTOL@ [::aged_sense::deck::number [::aged_sense::deck::setting reltol]] @VDD@ [::aged_sense::deck::number $vdd] \
        @CIRCUIT@ [join $lines \n] @STEP@ [::aged_sense::deck::number $step] @STOP@ [::aged_sense::deck::number $stop] \
        @MEASURES@ [join $measures \n]]]
}

# Middle and slew-threshold crossings of each net, the last ones on the edge OpenSTA gives it, and
# the last crossing of the middle either way, which tells a net that ends on the wrong side

proc ::aged_sense::paths::crossing_measures {nets edges} {
    set facts [::aged_sense::kit::header_facts]
    set vdd [dict get $facts vdd]
    set measures {}
    set index 0
    foreach net $nets edge $edges {
        set mid [::aged_sense::deck::number [expr {[dict get $facts output_threshold_pct_$edge] * $vdd}]]
        foreach {name share} [list mid [dict get $facts output_threshold_pct_$edge] \
                low [dict get $facts slew_lower_threshold_pct_$edge] high [dict get $facts slew_upper_threshold_pct_$edge]] {
            lappend measures "meas tran path_${name}_$index when v($net)=[::aged_sense::deck::number [expr {$share * $vdd}]] $edge=LAST"
        }
        lappend measures "meas tran path_last_$index when v($net)=$mid cross=LAST"
        incr index
    }
    return $measures
}

# Stage delays and slews of one run, in ns, from its measured crossings

proc ::aged_sense::paths::read_run {folder count} {
    set values [::aged_sense::measure::read_log [file join $folder run.log] {path_[a-z]+_[0-9]+}]
    set crossings {}
    for {set index 0} {$index <= $count} {incr index} {
        set point [dict create]
        foreach name {mid low high last} {
            dict set point $name [expr {[::aged_sense::measure::value $values path_${name}_$index $folder "$name crossing of net $index"] * 1e9}]
        }
        if {[dict get $point last] != [dict get $point mid]} {
            error [format "net %d ends on the wrong side in %s: its last crossing of the middle, at %.4f ns, goes against its edge, whose last one is at %.4f ns" \
                $index [file join $folder deck.sp] [dict get $point last] [dict get $point mid]]
        }
        lappend crossings $point
    }
    set stages {}
    for {set index 1} {$index <= $count} {incr index} {
        set before [lindex $crossings $index-1]
        set after [lindex $crossings $index]
        lappend stages [dict create delay [expr {[dict get $after mid] - [dict get $before mid]}] \
            slew [::aged_sense::measure::library_slew [expr {abs([dict get $after high] - [dict get $after low])}]]]
    }
    return [dict create delay [expr {[dict get [lindex $crossings end] mid] - [dict get [lindex $crossings 0] mid]}] stages $stages]
}

# A path delay from OpenSTA against the one from transistors

proc ::aged_sense::paths::judge {sta simulated} {
    set error [expr {($sta - $simulated) / $simulated}]
    return [dict create sta $sta simulated $simulated error $error ratio [expr {abs($error) / [limit share]}]]
}

# Both edges of one path through a netlist, inside the pool; through: instance pins the path must
# pass, held: levels of the other inputs

proc ::aged_sense::paths::time_path {design netlist library corner stimulus start end through held folder} {
    set command "report_checks -from \[get_ports {$start}\] -to \[get_ports {$end}\]"
    foreach pin $through {
        append command " -through \[get_pins {$pin}\]"
    }
    set paths [dict create]
    set folders {}
    foreach edge {rise fall} {
        set report [sta $library $netlist [dict get $design top] $stimulus $held [string map [list -from -${edge}_from] $command] $folder $edge]
        set path [read_path $report]
        dict set paths $edge $path
        set run [file join $folder $edge]
        ::aged_sense::deck::prepare $run [deck $design $path $stimulus $held $corner path]
        lappend folders $run
    }
    ::aged_sense::deck::submit $folders
    set result [dict create]
    foreach edge {rise fall} run $folders {
        set path [dict get $paths $edge]
        set simulated [read_run $run [llength [dict get $path stages]]]
        set stages {}
        foreach stage [dict get $path stages] measured [dict get $simulated stages] {
            lappend stages [dict merge $stage [dict create simulated_delay [dict get $measured delay] simulated_slew [dict get $measured slew]]]
        }
        dict set result $edge [dict merge [judge [dict get $path arrival] [dict get $simulated delay]] \
            [dict create start $start end $end edge [dict get $path edge] stages $stages]]
    }
    return $result
}

# Logic value of every net for levels of the inputs, from the functions that discover_arcs found

proc ::aged_sense::paths::evaluate {design levels} {
    set values [dict merge [dict create 1'b0 0 1'b1 1] $levels]
    set left [dict get $design instances]
    while {[llength $left] > 0} {
        set waiting {}
        foreach entry $left {
            lassign $entry instance cell pins
            set record [::aged_sense::arc_record $cell]
            if {[dict size [dict get $record three_state]] > 0} {
                error "instance $instance ($cell): a three-state cell cannot be evaluated"
            }
            set known 1
            set inputs [dict create]
            foreach pin [dict get $record inputs] {
                if {![dict exists $pins $pin] || ![dict exists $values [dict get $pins $pin]]} {
                    set known 0
                    break
                }
                dict set inputs $pin [dict get $values [dict get $pins $pin]]
            }
            if {!$known} {
                lappend waiting $entry
                continue
            }
            dict for {output function} [dict get $record functions] {
                set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $function {[dict get $inputs &]}]
                dict set values [dict get $pins $output] [expr [subst -nobackslashes -novariables $expression]]
            }
        }
        if {[llength $waiting] == [llength $left]} {
            error "nets of [dict get $design top] cannot be evaluated: instances [join [lmap entry $waiting {lindex $entry 0}] " "] have inputs that no input or cell drives"
        }
        set left $waiting
    }
    return $values
}

# The first levels of the other inputs, counting up, under which the start input switches every
# net of the path on the edge OpenSTA gives it. Levels under which every side input of the path's
# stages stays put are taken first; a path that reconverges may need a side input to switch with
# it, and those side nets are returned too.

proc ::aged_sense::paths::sensitising {design path} {
    set start [dict get $path start]
    set others [lmap port [dict get $design inputs] {if {$port eq $start} continue; set port}]
    if {[llength $others] > 12} {
        error "[dict get $design top] has [llength $others] other inputs, too many to search for sensitising levels"
    }
    set nets [path_nets $design $path]
    set edges [concat [list [dict get $path start_edge]] [lmap stage [dict get $path stages] {dict get $stage edge}]]
    set sides {}
    foreach stage [dict get $path stages] {
        set pins [lindex [lsearch -inline -index 0 -exact [dict get $design instances] [dict get $stage instance]] 2]
        dict for {pin net} $pins {
            if {$pin ne [dict get $stage from] && [direction [dict get $stage cell] $pin] eq "input"} {
                lappend sides $net
            }
        }
    }
    set high [expr {[dict get $path start_edge] eq "rise"}]
    set switching {}
    for {set count 0} {$count < (1 << [llength $others])} {incr count} {
        set held [dict create]
        set bit [llength $others]
        foreach port $others {
            dict set held $port [expr {($count >> [incr bit -1]) & 1}]
        }
        set before [evaluate $design [dict merge $held [dict create $start [expr {!$high}]]]]
        set after [evaluate $design [dict merge $held [dict create $start $high]]]
        set good 1
        foreach net $nets edge $edges {
            if {[dict get $after $net] != ($edge eq "rise") || [dict get $before $net] == [dict get $after $net]} {
                set good 0
                break
            }
        }
        if {!$good} {
            continue
        }
        set moving [lsort -unique [lmap net $sides {if {[dict get $before $net] == [dict get $after $net]} continue; set net}]]
        if {[llength $moving] == 0} {
            return [list $held {}]
        }
        if {$switching eq ""} {
            set switching [list $held $moving]
        }
    }
    if {$switching eq ""} {
        error "no levels of the other inputs of [dict get $design top] sensitise its path from $start to [dict get $path end]"
    }
    return $switching
}

# Paths latest first

proc ::aged_sense::paths::by_arrival {paths} {
    return [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a arrival] < [dict get $b arrival] ? -1 : [dict get $a arrival] > [dict get $b arrival]}
    }}} $paths]
}

# The worst path of a mapped netlist at one corner that some levels of the other inputs sensitise,
# timed on both edges under the first such levels. OpenSTA's worst paths may be false, since it
# times every arc whatever the side inputs do, so its paths are taken in order of arrival.

proc ::aged_sense::paths::mapped {netlist corner folder {stimulus ""}} {
    variable searched
    if {$stimulus eq ""} {
        set stimulus $::aged_sense::paths::stimulus
    }
    set library [corner_library $corner]
    set design [::aged_sense::verilog::read_design $netlist]
    set problems [unarced_inputs $design $library]
    if {[llength $problems] > 0} {
        error "[dict get $design top] cannot be timed at corner $corner:\n  [join $problems "\n  "]"
    }
    file mkdir $folder
    set report [sta $library $netlist [dict get $design top] $stimulus {} \
        "report_checks -group_path_count $searched -endpoint_path_count $searched" $folder worst]
    set candidates {}
    foreach part [lrange [regexp -all -inline -indices {Startpoint:} $report] 0 end] {
        lappend candidates [lindex $part 0]
    }
    set paths {}
    foreach begin $candidates end [concat [lrange $candidates 1 end] [string length $report]] {
        lappend paths [read_path [string range $report $begin [expr {$end - 1}]]]
    }
    if {[llength $paths] == 0} {
        error "OpenSTA reported no path of [dict get $design top] at corner $corner"
    }
    set order [by_arrival $paths]
    set false 0
    foreach path $order {
        if {![catch {sensitising $design $path} found]} {
            break
        }
        if {![string match "no levels of the other inputs*" $found]} {
            error $found
        }
        incr false
        set found ""
    }
    if {$found eq ""} {
        error "none of the [llength $paths] longest paths of [dict get $design top] that OpenSTA reports can be sensitised"
    }
    lassign $found held switching
    set through [lmap stage [dict get $path stages] {format %s/%s [dict get $stage instance] [dict get $stage to]}]
    set edges [time_path $design $netlist $library $corner $stimulus [dict get $path start] [dict get $path end] $through $held $folder]
    return [dict create held $held switching $switching false $false worst [dict get [lindex $order 0] arrival] edges $edges]
}

# A chain at one corner: kinds the corner does not write are taken out and named with their
# pending rows

proc ::aged_sense::paths::chain {corner {file ""} {stimulus ""}} {
    if {$file eq ""} {
        set file [chain_file]
    }
    if {$stimulus eq ""} {
        set stimulus $::aged_sense::paths::stimulus
    }
    set library [corner_library $corner]
    set design [::aged_sense::verilog::read_design $file]
    set written [dict keys [::aged_sense::mapping::library_cells $library]]
    set missing [dict create]
    foreach entry [dict get $design instances] {
        set cell [lindex $entry 1]
        if {$cell in $written} {
            continue
        }
        set row [pending_row $cell $corner]
        if {$row eq ""} {
            error "corner $corner does not write $cell, and no pending row names it"
        }
        dict set missing $cell $row
    }
    set design [bypass $design [dict keys $missing]]
    set problems [unarced_inputs $design $library]
    if {[llength $problems] > 0} {
        error "[dict get $design top] cannot be timed at corner $corner:\n  [join $problems "\n  "]"
    }
    set folder [::aged_sense::build_path checks $corner paths [dict get $design top]]
    file mkdir $folder
    set netlist [::aged_sense::verilog::write_design $design [file join $folder [dict get $design top].v] \
        "[file tail $file] at corner $corner, written by checks/paths.tcl"]
    set edges [time_path $design $netlist $library $corner $stimulus [lindex [dict get $design inputs] 0] \
        [lindex [dict get $design outputs] 0] {} {} $folder]
    return [dict create missing $missing edges $edges]
}

# The chain of every cell kind of the selected kit

proc ::aged_sense::paths::chain_file {} {
    variable cases
    return [file join $cases [::aged_sense::kit::get chain]]
}

# The chain at every corner in the pool; writes each corner's report

proc ::aged_sense::paths::run {corners jobs {file ""}} {
    ::aged_sense::use_corners $corners
    ::aged_sense::deck::configure $jobs
    set report [::aged_sense::run_cells "path bench" $corners [list apply {{file corner} {::aged_sense::paths::chain $corner $file}} $file]]
    dict for {corner result} $report {
        ::aged_sense::write_dict [::aged_sense::build_path checks $corner paths.tcl] \
            "path bench at corner $corner, written by checks/paths.tcl" $result
    }
    return $report
}

proc ::aged_sense::paths::print {corner result} {
    dict for {cell row} [dict get $result missing] {
        puts "$corner: $cell is not in the chain ($row)"
    }
    dict for {edge entry} [dict get $result edges] {
        puts [format "%s: input %s, OpenSTA %.4f ns, ngspice %.4f ns, %+.2f%%" $corner $edge \
            [dict get $entry sta] [dict get $entry simulated] [expr {[dict get $entry error] * 100}]]
        foreach stage [dict get $entry stages] {
            puts [format "    %-4s %-26s %s-%s %s  delay %.4f / %.4f ns  slew %.4f / %.4f ns" [dict get $stage instance] \
                [dict get $stage cell] [dict get $stage from] [dict get $stage to] [dict get $stage edge] \
                [dict get $stage delay] [dict get $stage simulated_delay] [dict get $stage slew] [dict get $stage simulated_slew]]
        }
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set file ""
    if {[lindex $argv 0] eq "-chain"} {
        set argv [lassign $argv option file]
    }
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh checks/paths.tcl ?-chain FILE? CORNER ?CORNER ...?"
        exit 2
    }
    if {[catch {aged_sense::paths::run $argv [aged_sense::default_jobs] $file} report]} {
        puts "path bench failed: $report"
        exit 1
    }
    set misses 0
    dict for {corner result} $report {
        aged_sense::paths::print $corner $result
        if {[dict get [aged_sense::worst_entry [dict values [dict get $result edges]]] ratio] > 1.0} {
            incr misses
        }
    }
    if {$misses > 0} {
        puts "path bench: $misses corners miss 10%"
        exit 1
    }
    puts "path bench: every path within 10%"
}
