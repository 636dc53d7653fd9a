# Characterisation of one cell at one corner: table runs, refinement probes, pin capacitance

namespace eval ::aged_sense::char {
    variable limits {
        convergence_share 0.005
        convergence_floor 0.0002
        confirm_share 0.01
    }
}

proc ::aged_sense::char::limit {name} {
    variable limits
    return [dict get $limits $name]
}

# Every table of a cell: one per arc, side state and output edge

proc ::aged_sense::char::table_specs {arcs} {
    set specs {}
    foreach arc $arcs {
        foreach state [dict get $arc states] {
            foreach edge [dict get $state edges] {
                lassign $edge inputEdge outputEdge
                set spec [dict create key [::aged_sense::switch::table_key $arc $state $outputEdge] \
                    pin [dict get $arc pin] type [dict get $arc type] side [dict get $state side] \
                    input_edge $inputEdge output_edge $outputEdge]
                if {[dict exists $state lead]} {
                    dict set spec stored [dict get $state stored]
                    dict set spec path [dict get $state lead]
                }
                lappend specs $spec
            }
        }
    }
    return $specs
}

proc ::aged_sense::char::point_key {slew load} {
    return [format "%.6g %.6g" $slew $load]
}

# Points of the grid that a table has not been run at, in rows of rising load
#
# Each point carries the bound of its step: the output transition of the next lighter load in
# its row or, for the lightest load, of the same load in the next faster row, where one is known.
# A disable arc has no output edge, and its transition, the fall time of its holding current,
# stands in. "chain" and "row" take that transition from the point just run in the deck, "ramp"
# means none.

proc ::aged_sense::char::missing_points {spec measured slews loads} {
    set key [dict get $spec key]
    set points {}
    set faster ""
    foreach slew $slews {
        set previous $faster
        set first 1
        foreach load $loads {
            set here [point_key $slew $load]
            if {[dict exists $measured $key $here]} {
                set previous [dict get $measured $key $here transition]
            } else {
                if {$previous eq ""} {
                    set bound ramp
                } else {
                    set bound $previous
                }
                lappend points [dict merge $spec [dict create slew $slew load $load bound $bound first $first]]
                set previous chain
            }
            if {$first} {
                set faster [expr {$previous eq "chain" ? "row" : $previous}]
            }
            set first 0
        }
    }
    return $points
}

# Write a run folder holding the given points; returns {folder ids}

proc ::aged_sense::char::arc_run {record corner netlist folder run points} {
    set lines {}
    set ids {}
    set serial 0
    foreach point $points {
        set id p[incr serial]
        dict set point id $id
        lappend ids $id $point
        lappend lines {*}[::aged_sense::measure::arc_point $record $point] ""
    }

    # Points that start from a stored value follow their lead-in in seq.sp
    if {[llength $points] > 0 && [dict exists [lindex $points 0] path]} {
        prepare_points $record $corner $netlist $folder $run sequence $lines seq.sp
    } else {
        prepare_points $record $corner $netlist $folder $run [fixture $record] $lines
    }
    return [list $folder $ids]
}

# The folder of an arc.sp run, or of another template, holding the given control lines

proc ::aged_sense::char::prepare_points {record corner netlist folder run fixture lines {template arc.sp}} {
    return [::aged_sense::deck::prepare $folder [::aged_sense::deck::fill $template [::aged_sense::deck::cell_mapping $record \
        $corner $netlist $run $fixture [list @POINTS@ [join $lines \n]]]]]
}

# One run per arc (related pin, output and timing type) holding the points of all its states and
# edges, so that the runs of one pass spread over the pool; each table's points keep their order,
# which the step bounds of a deck rely on. A check may split them by table instead (by "table"),
# since a table's step bounds come from its own points alone.

proc ::aged_sense::char::arc_runs {record corner netlist base label points {by arc}} {
    set groups [dict create]
    foreach point $points {
        set name [arc_name $point]
        if {$by eq "table"} {
            lassign [dict get $point key] pin output side edge
            set name [file join $name [join [concat $side $edge] _]]
        } elseif {$by ne "arc"} {
            error "runs are split by arc or by table, not by '$by'"
        }
        dict lappend groups $name $point
    }
    set runs {}
    dict for {name groupPoints} $groups {
        lappend runs [arc_run $record $corner $netlist [file join $base $label $name] "$label $name" $groupPoints]
    }
    return $runs
}

# The name of an arc, from an arc record or from a table's spec or point

proc ::aged_sense::char::arc_name {spec} {
    set output [expr {[dict exists $spec output] ? [dict get $spec output] : [lindex [dict get $spec key] 1]}]
    return "[dict get $spec pin]-$output-[dict get $spec type]"
}

# Hand runs to the pool and read their points once every one has ended

proc ::aged_sense::char::simulate {runs record} {
    ::aged_sense::deck::submit [lmap run $runs {lindex $run 0}]
    set results {}
    foreach run $runs {
        lappend results {*}[read_arc_run $run $record]
    }
    return $results
}

proc ::aged_sense::char::fixture {record} {
    return [expr {[dict get $record three_state] ? "three_state" : ""}]
}

# The cell record as the decks need it: with a flag for a three-state output

proc ::aged_sense::char::simulation_record {name arcRecord} {
    set record [::aged_sense::cell_record $name]
    dict set record three_state [expr {[dict size [dict get $arcRecord three_state]] > 0}]
    return $record
}

proc ::aged_sense::char::read_arc_run {run record} {
    lassign $run folder ids
    set values [::aged_sense::measure::read_log [file join $folder run.log]]
    set results {}
    foreach {id point} $ids {
        set what "[dict get $record name] [dict get $point pin] [::aged_sense::switch::vector_text [dict get $point side]] [dict get $point output_edge]"
        if {[catch {
            if {[dict exists $point path]} {
                ::aged_sense::measure::check_stored $values $id $folder [dict get $point stored] [dict get $point path]
            }
            dict set point delay [expr {[::aged_sense::measure::value $values d_$id $folder "delay of $what"] * 1e9}]
            if {[dict get $point type] ne "three_state_disable"} {
                set end [::aged_sense::measure::value $values s_$id $folder "end of the transient of $what"]
                # The deck writes the end time to six digits, and ngspice prints the stop time to seven
                if {$end >= [::aged_sense::deck::number [::aged_sense::measure::end_time $point]] * (1 - 1e-6)} {
                    error "the transient reached its end time of [format %.4g [expr {$end * 1e9}]] ns before the output settled in [file join $folder deck.sp]"
                }
            }
            set transition [::aged_sense::measure::value $values t_$id $folder "transition of $what"]
            if {$transition <= 0} {
                error "transition $transition is not positive in [file join $folder deck.sp]"
            }
            dict set point transition [expr {[::aged_sense::measure::library_slew $transition] * 1e9}]
            if {[dict get $point type] ne "three_state_disable"} {
                set crossings {}
                for {set level 1} {$level <= [llength $::aged_sense::measure::ecsm_levels]} {incr level} {
                    lappend crossings [expr {[::aged_sense::measure::value $values e${level}_$id $folder "ECSM crossing $level of $what"] * 1e9}]
                }
                dict set point crossings $crossings
            }
            if {[dict get $point type] ni {three_state_enable three_state_disable}} {
                dict set point charge [::aged_sense::measure::value $values q_$id $folder "charge drawn from VPWR by $what"]
                dict set point swing [::aged_sense::measure::value $values w_$id $folder "output swing of $what"]
                if {[dict exists $point path]} {
                    dict set point window [expr {$end - [::aged_sense::measure::lead $point] - [::aged_sense::deck::setting start]}]
                } else {
                    dict set point window $end
                }
            }
        } message]} {
            error "arc $what is void: $message"
        }
        lappend results $point
    }
    return $results
}

proc ::aged_sense::char::store {measuredVar results} {
    upvar 1 $measuredVar measured
    foreach point $results {
        dict set measured [dict get $point key] [point_key [dict get $point slew] [dict get $point load]] \
            [dict filter $point key delay transition crossings charge swing window]
    }
}

proc ::aged_sense::char::grid_table {measured key slews loads field} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [dict get $measured $key [point_key $slew $load] $field]
        }
        lappend rows $row
    }
    return $rows
}

# Named figures of one measured point: delay, transition and the ECSM crossings ecsm10 to ecsm90

proc ::aged_sense::char::figures {point} {
    set result [dict create delay [dict get $point delay]]
    if {[dict exists $point transition]} {
        dict set result transition [dict get $point transition]
    }
    if {[dict exists $point crossings]} {
        foreach level $::aged_sense::measure::ecsm_levels value [dict get $point crossings] {
            dict set result ecsm[expr {round($level * 100)}] $value
        }
    }
    return $result
}

# One figure of a table over the grid, rows by slew

proc ::aged_sense::char::figure_table {measured key slews loads name} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [dict get [figures [dict get $measured $key [point_key $slew $load]]] $name]
        }
        lappend rows $row
    }
    return $rows
}

# A lone point takes its step bound from the table: the transition at the next lighter grid
# load, or at the lightest load the transition at the next faster grid slew

proc ::aged_sense::char::lighter_bound {slews loads transitions slew load} {
    set lighter [below $loads $load]
    if {$lighter ne ""} {
        return [::aged_sense::table::lookup $slews $loads $transitions $slew $lighter]
    }
    set faster [below $slews $slew]
    if {$faster ne ""} {
        return [::aged_sense::table::lookup $slews $loads $transitions $faster $load]
    }
    return ramp
}

# The greatest point of an axis below a value, or nothing

proc ::aged_sense::char::below {axis value} {
    set found ""
    foreach candidate $axis {
        if {$candidate < $value * (1 - 1e-9)} {
            set found $candidate
        }
    }
    return $found
}

# Pin capacitance: the charge that a ramped source puts on the pin by the pin's half-supply
# crossing, over half the supply, rising and falling, in every side state; a three-state output is
# measured in the states that turn its driver off, from a source of its own

proc ::aged_sense::char::pincap_run {record corner netlist folder run slew load pins} {
    set lines {}
    set ids {}
    set serial 0
    set fixture ""
    foreach {pin states} $pins {
        if {$pin ni [dict get $record inputs]} {
            set fixture output_source
        }
        foreach side $states {
            foreach edge {rise fall} {
                set id p[incr serial]
                set point [dict create id $id pin $pin side $side edge $edge slew $slew load $load]
                lappend ids $id $point
                lappend lines {*}[::aged_sense::measure::pincap_point $record $point] ""
            }
        }
    }
    set text [::aged_sense::deck::fill pincap.sp [::aged_sense::deck::cell_mapping $record $corner $netlist $run \
        $fixture [list @POINTS@ [join $lines \n]]]]
    ::aged_sense::deck::prepare $folder $text
    return [list $folder $ids]
}

# Pins to measure with their side states: every input in every state of the others

proc ::aged_sense::char::input_pins {record} {
    set pins {}
    foreach pin [dict get $record inputs] {
        set others [lsearch -all -inline -not -exact [dict get $record inputs] $pin]
        lappend pins $pin [::aged_sense::switch::vectors $others]
    }
    return $pins
}

# Three-state outputs with the input vectors that leave them in high impedance

proc ::aged_sense::char::three_state_pins {record arcRecord} {
    set pins {}
    set inputs [dict get $record inputs]
    dict for {output condition} [dict get $arcRecord three_state] {
        set states {}
        set index 0
        foreach vector [::aged_sense::switch::vectors $inputs] {
            if {[lindex [dict get $arcRecord truth $output] $index] eq "Z"} {
                lappend states $vector
            }
            incr index
        }
        lappend pins $output $states
    }
    return $pins
}

# The written value of each pin and edge in pF, the state that gives it, and the charge over the
# whole swing in that state over the supply, which signoff and the gate-area test compare

proc ::aged_sense::char::read_pincap_run {run record} {
    lassign $run folder ids
    set values [::aged_sense::measure::read_log [file join $folder run.log]]
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set result [dict create]
    foreach {id point} $ids {
        set pin [dict get $point pin]
        set edge [dict get $point edge]
        set charge [::aged_sense::measure::value $values q_$id $folder "charge on $pin by its middle, $edge"]
        set swing [::aged_sense::measure::value $values w_$id $folder "charge on $pin over the swing, $edge"]
        set capacitance [expr {abs($charge) / ($vdd / 2.0) * 1e12}]
        if {![dict exists $result $pin $edge] || $capacitance > [dict get $result $pin $edge]} {
            dict set result $pin $edge $capacitance
            dict set result $pin ${edge}_state [::aged_sense::switch::vector_text [dict get $point side]]
            dict set result $pin ${edge}_swing [expr {abs($swing) / $vdd * 1e12}]
        }
    }
    return $result
}

# The slew of the pin capacitance ramp: halfway in log space between the middle and the largest
# slew of the kit's axis. The charge by the middle grows with the ramp, since a receiver that
# switches early moves its gate-to-drain charge sooner, and a net's load matters most to its delay
# on the slow nets, so the ramp leans to the slow end.

proc ::aged_sense::char::pincap_slew {slews} {
    return [expr {sqrt([lindex $slews [expr {[llength $slews] / 2}]] * [lindex $slews end])}]
}

# The parts of a cell's characterisation that run side by side: its pin capacitance, its leakage
# and input-pin energies, and each arc

proc ::aged_sense::char::parts {name} {
    set parts [list pincap power]
    foreach spec [table_specs [dict get [::aged_sense::arc_record $name] arcs]] {
        if {[arc_name $spec] ni $parts} {
            lappend parts [arc_name $spec]
        }
    }
    return $parts
}

proc ::aged_sense::char::corner_netlist {name corner} {
    set netlist [::aged_sense::build_path netlist $corner $name.spice]
    if {![file readable $netlist]} {
        error "char_cell $name: netlist of corner $corner not found: $netlist"
    }
    return $netlist
}

# Pin capacitance of the inputs and of a three-state output, at the ramp of pincap_slew and the
# lightest load; runs inside a coroutine of the pool

proc ::aged_sense::char::pincap {name corner} {
    set arcRecord [::aged_sense::arc_record $name]
    set record [simulation_record $name $arcRecord]
    set netlist [corner_netlist $name $corner]
    set base [::aged_sense::build_path runs $corner $name]
    lassign [::aged_sense::grid::kit_axes $name] slews loads
    set slew [pincap_slew $slews]
    set runs [list [pincap_run $record $corner $netlist [file join $base pincap] pincap $slew [lindex $loads 0] \
        [input_pins $record]]]
    set outputs [three_state_pins $record $arcRecord]
    if {[llength $outputs] > 0} {
        lappend runs [pincap_run $record $corner $netlist [file join $base pincap_output] pincap_output $slew 0 $outputs]
    }
    ::aged_sense::deck::submit [lmap run $runs {lindex $run 0}]
    set pincap [dict create]
    foreach run $runs {
        set pincap [dict merge $pincap [read_pincap_run $run $record]]
    }
    return [dict create pincap $pincap runs [lmap run $runs {run_entry $run}]]
}

# Leakage of every input vector and the energy of every input pin in the side states that hold
# the outputs, at the kit's slews and lightest load; runs inside a coroutine of the pool

proc ::aged_sense::char::power {name corner} {
    set arcRecord [::aged_sense::arc_record $name]
    set record [simulation_record $name $arcRecord]

    # The leakage and input-pin energies of a cell that holds state depend on the stored value,
    # which these points cannot set; they are not measured yet
    if {[dict exists $arcRecord form]} {
        return [dict create leakage {} inputs {} slews {} runs {}]
    }
    set netlist [corner_netlist $name $corner]
    set base [::aged_sense::build_path runs $corner $name]
    lassign [::aged_sense::grid::kit_axes $name] slews loads

    # Leakage points, a Z vector at both rails
    set lines [list [::aged_sense::power::leakage_option]]
    set leakageIds {}
    set serial 0
    foreach entry [::aged_sense::power::leakage_vectors $arcRecord] {
        lassign $entry vector rail level
        set id p[incr serial]
        lappend leakageIds $id [::aged_sense::switch::vector_text $vector]
        lappend lines {*}[::aged_sense::power::leakage_point $record $id $vector $rail $level] ""
    }
    set leakageFolder [prepare_points $record $corner $netlist [file join $base leakage] leakage [fixture $record] $lines]

    # Input-pin points
    set lines {}
    set inputIds {}
    set serial 0
    foreach pin [dict get $arcRecord inputs] {
        foreach side [::aged_sense::power::holding_states $arcRecord $pin] {
            foreach edge {rise fall} {
                foreach slew $slews {
                    set id p[incr serial]
                    set point [dict create id $id pin $pin side $side edge $edge slew $slew load [lindex $loads 0]]
                    lappend inputIds $id $point
                    lappend lines {*}[::aged_sense::power::input_point $record $point] ""
                }
            }
        }
    }
    set folders [list $leakageFolder]
    if {[llength $inputIds] > 0} {
        set inputFolder [prepare_points $record $corner $netlist [file join $base inputs] inputs [fixture $record] $lines]
        lappend folders $inputFolder
    }
    ::aged_sense::deck::submit $folders

    # Leakage in W, a Z vector the mean of its two rails
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set values [::aged_sense::measure::read_log [file join $leakageFolder run.log]]
    set sums [dict create]
    foreach {id vector} $leakageIds {
        set current [::aged_sense::measure::value $values l_$id $leakageFolder "VPWR current of $name at $vector"]
        dict lappend sums $vector [expr {-$current * $vdd}]
    }
    set leakage [dict map {vector powers} $sums {expr {[tcl::mathop::+ {*}$powers] / [llength $powers]}}]

    # Input-pin energies in pJ, entry by entry the largest over the holding states
    set inputs [dict create]
    if {[llength $inputIds] > 0} {
        set values [::aged_sense::measure::read_log [file join $inputFolder run.log]]
        set found [dict create]
        foreach {id point} $inputIds {
            dict with point {}
            set what "$name $pin [::aged_sense::switch::vector_text $side] $edge at $slew ns"
            set charge [::aged_sense::measure::value $values q_$id $inputFolder "charge drawn from VPWR by $what"]
            set window [::aged_sense::measure::value $values s_$id $inputFolder "end of the transient of $what"]
            set leak [::aged_sense::power::edge_leakage $leakage [dict get $arcRecord inputs] $side $pin $edge]
            dict lappend found $pin $edge [::aged_sense::switch::vector_text $side] \
                [::aged_sense::power::internal_energy $charge $window $leak 0 0 0]
        }
        dict for {pin entries} $found {
            foreach edge {rise fall} {
                set rows {}
                foreach {entryEdge state energy} $entries {
                    if {$entryEdge eq $edge} {
                        dict lappend rows $state $energy
                    }
                }
                dict set inputs $pin $edge [lindex [::aged_sense::liberty::entrywise_max [list {*}[lmap row [dict values $rows] {list $row}]]] 0]
                dict set inputs $pin ${edge}_states [dict keys $rows]
            }
        }
    }
    return [dict create leakage $leakage inputs $inputs slews $slews runs [lmap folder $folders {
        run_entry [list $folder [expr {$folder eq $leakageFolder ? $leakageIds : $inputIds}]]
    }]]
}

# One arc on its own axes: a first pass on the starting grid, then passes of probes and the
# midpoints they add, until every probe lies within the refinement bound or a count is reached;
# a grid left at a count is probed once more for the cell judge. Runs inside a coroutine.

proc ::aged_sense::char::arc {name corner arc} {
    set arcRecord [::aged_sense::arc_record $name]
    set record [simulation_record $name $arcRecord]
    set netlist [corner_netlist $name $corner]
    set base [::aged_sense::build_path runs $corner $name]
    set specs [lmap spec [table_specs [dict get $arcRecord arcs]] {
        if {[arc_name $spec] ne $arc} continue
        set spec
    }]
    lassign [::aged_sense::grid::start $name $corner $arc] slews loads slewCap loadCap
    set measured [dict create]
    set runs {}
    set passes {}

    # A sequential arc's points each carry a lead-in, and its tables run side by side
    set by [expr {[dict exists [lindex $specs 0] path] ? "table" : "arc"}]

    set pass 1
    set tableRuns [arc_runs $record $corner $netlist $base pass1 [missing $specs $measured $slews $loads] $by]
    store measured [simulate $tableRuns $record]
    lappend runs {*}[lmap run $tableRuns {run_entry $run}]
    # A grid left at a count keeps its points, and its midpoints are probed along every line
    # for the judge
    set final ""
    while 1 {
        set lines [expr {$final eq "" ? "three" : "every"}]
        set probeRuns [arc_runs $record $corner $netlist $base probe$pass \
            [::aged_sense::grid::probe_points $specs $measured $slews $loads $lines] $by]
        set entries [::aged_sense::grid::errors [simulate $probeRuns $record] $measured $slews $loads]
        lappend runs {*}[lmap run $probeRuns {run_entry $run}]
        if {$final ne ""} {
            set stop $final
            break
        }
        set refined [::aged_sense::grid::refine $entries $slews $loads [list $slewCap $loadCap]]
        lappend passes [dict create pass $pass probes [llength $entries] worst [dict get $refined worst] \
            added_slews [dict get $refined slew] added_loads [dict get $refined load] split [dict get $refined split]]
        if {[::aged_sense::grid::settled $entries]} {
            set stop "within the refinement bound"
            break
        }
        incr pass
        if {[llength [concat [dict get $refined slew] [dict get $refined load]]] == 0} {
            set final "count of points"
            continue
        }
        set slews [lsort -real [concat $slews [dict get $refined slew]]]
        set loads [lsort -real [concat $loads [dict get $refined load]]]
        set tableRuns [arc_runs $record $corner $netlist $base pass$pass [missing $specs $measured $slews $loads] $by]
        store measured [simulate $tableRuns $record]
        lappend runs {*}[lmap run $tableRuns {run_entry $run}]
        if {$pass > [::aged_sense::grid::limit passes]} {
            set final "count of passes"
        }
    }

    # A three-state arc's energy comes from runs of its own on the final grid
    set supplied $measured
    if {[dict get [lindex $specs 0] type] in {three_state_enable three_state_disable}} {
        set run [energy_run $record $corner $netlist [file join $base energy $arc] "energy $arc" $specs $measured $slews $loads]
        ::aged_sense::deck::submit [list [lindex $run 0]]
        set supplied [dict create]
        store supplied [::aged_sense::power::read_energies $run "energy of [dict get $record name] $arc"]
        lappend runs [run_entry $run]
    }

    set tables [dict create]
    foreach spec $specs {
        set key [dict get $spec key]
        dict set tables $key [dict create delay [grid_table $measured $key $slews $loads delay] \
            transition [grid_table $measured $key $slews $loads transition]]
        if {[dict get $spec type] ne "three_state_disable"} {
            dict set tables $key crossings [grid_table $measured $key $slews $loads crossings]
        }
        foreach field {charge swing window} {
            dict set tables $key $field [grid_table $supplied $key $slews $loads $field]
        }
    }
    return [dict create slews $slews loads $loads tables $tables passes $passes stop $stop \
        judge [::aged_sense::grid::judge $entries $slews $loads] runs $runs]
}

# The energy run of a three-state arc: every table at every grid point, each point's step bound
# by the arc's transition there

proc ::aged_sense::char::energy_run {record corner netlist folder run specs measured slews loads} {
    set lines {}
    set ids {}
    set serial 0
    foreach spec $specs {
        set key [dict get $spec key]
        foreach slew $slews {
            foreach load $loads {
                set id p[incr serial]
                set point [dict merge $spec [dict create id $id slew $slew load $load \
                    bound [dict get $measured $key [point_key $slew $load] transition]]]
                lappend ids $id $point
                lappend lines {*}[::aged_sense::power::three_state_point $record $point] ""
            }
        }
    }
    prepare_points $record $corner $netlist $folder $run three_state $lines
    return [list $folder $ids]
}

proc ::aged_sense::char::missing {specs measured slews loads} {
    set points {}
    foreach spec $specs {
        lappend points {*}[missing_points $spec $measured $slews $loads]
    }
    return $points
}

# The measurement file of a cell from the results of its parts

proc ::aged_sense::char::assemble {name corner parts} {
    set axes [dict create]
    set tables [dict create]
    set refinement [dict create]
    set runs [concat [dict get $parts pincap runs] [dict get $parts power runs]]
    set leakage [dict get $parts power leakage]
    set arcRecord [::aged_sense::arc_record $name]
    set inputs [dict get $arcRecord inputs]
    foreach part [lrange [parts $name] 2 end] {
        set result [dict get $parts $part]
        dict set axes $part [dict create slews [dict get $result slews] loads [dict get $result loads]]
        foreach spec [table_specs [dict get $arcRecord arcs]] {
            if {[arc_name $spec] eq $part} {
                set own [own_capacitance $name [dict get $parts pincap pincap] [lindex [dict get $spec key] 1] rise]
                dict set result tables [dict get $spec key] [energy_table [dict get $result tables [dict get $spec key]] \
                    $spec $inputs $leakage [dict get $result loads] $own]
            }
        }
        set tables [dict merge $tables [dict get $result tables]]
        dict set refinement $part [dict filter $result key passes stop judge]
        lappend runs {*}[dict get $result runs]
    }
    set result [dict create cell $name corner $corner netlist [::aged_sense::build_path netlist $corner $name.spice] \
        settings [dict create reltol [::aged_sense::deck::setting reltol] step_share [::aged_sense::deck::setting step_share]] \
        axes $axes tables $tables pincap [dict get $parts pincap pincap] \
        power [dict create leakage $leakage inputs [dict get $parts power inputs] slews [dict get $parts power slews]] \
        refinement $refinement runs $runs]
    ::aged_sense::write_dict [::aged_sense::build_path meas $corner $name.tcl] \
        "measured tables of $name at corner $corner, written by char_cell from the runs under [::aged_sense::build_path runs $corner $name]" $result
    return $name
}

# A table's internal energy in pJ from its charge, swing and window grids, which it then drops.
# A rising output's load term counts the output's own capacitance with the external one, as
# OpenSTA's switching power does; own: the written rise capacitance of the output in pF, or 0.

proc ::aged_sense::char::energy_table {table spec inputs leakage loads {own 0.0}} {
    set leak [expr {[dict size $leakage] == 0 ? 0.0 : [::aged_sense::power::edge_leakage $leakage $inputs [dict get $spec side] [dict get $spec pin] [dict get $spec input_edge]]}]
    set rising [expr {[dict get $spec output_edge] eq "rise"}]
    set energy {}
    foreach charges [dict get $table charge] swings [dict get $table swing] windows [dict get $table window] {
        set row {}
        foreach charge $charges swing $swings window $windows load $loads {
            lappend row [::aged_sense::power::internal_energy $charge $window $leak [expr {$load + $own}] $swing $rising]
        }
        lappend energy $row
    }
    return [dict merge [dict remove $table charge swing window] [dict create energy $energy]]
}

# The written capacitance of an output for one edge in pF, or 0 for an output that carries none
#
# pincap: the measured pin capacitances of the cell, as char_cell stores them

proc ::aged_sense::char::own_capacitance {name pincap output edge} {
    if {$output ni [::aged_sense::grid::loaded_outputs $name]} {
        return 0.0
    }
    if {![dict exists $pincap $output $edge]} {
        error "$name: no $edge capacitance measured for the output $output, which carries one"
    }
    return [expr {double([::aged_sense::liberty::value [dict get $pincap $output $edge]])}]
}

# The axes of the arc of a measured table

proc ::aged_sense::char::table_axes {measured key} {
    lassign $key pin output side edge type
    set arc "$pin-$output-$type"
    if {![dict exists $measured axes $arc]} {
        error "measurements of [dict get $measured cell] hold no axes for arc $arc"
    }
    return [list [dict get $measured axes $arc slews] [dict get $measured axes $arc loads]]
}

# A run's folder, its number of transients and the wall time of its ngspice process

proc ::aged_sense::char::run_entry {run} {
    lassign $run folder ids
    set seconds [string trim [::aged_sense::read_text [file join $folder seconds] "wall time of the run"]]
    return [dict create folder $folder points [expr {[llength $ids] / 2}] seconds $seconds]
}

# A move of the halved settings is small enough below 0.2 ps or 0.5% of the value, whichever is larger

proc ::aged_sense::char::converged {move value {field delay}} {
    set floor [expr {$field eq "energy" ? $::aged_sense::power::convergence_floor : [limit convergence_floor]}]
    return [expr {abs($move) < max($floor, [limit convergence_share] * abs($value))}]
}

# The energy drawn from VPWR by a combinational point less its load term, in pJ; the leakage over
# the window is left in, since it moves with neither setting

proc ::aged_sense::char::point_energy {point} {
    return [::aged_sense::power::internal_energy [dict get $point charge] [dict get $point window] 0.0 \
        [dict get $point load] [dict get $point swing] [expr {[dict get $point output_edge] eq "rise"}]]
}

# Convergence test: every table's rows at the first and last slew, run with the
# settings and with step share and reltol halved; returns one move per corner point

proc ::aged_sense::char::convergence {name corner} {
    set arcRecord [::aged_sense::arc_record $name]
    set record [simulation_record $name $arcRecord]
    set arcs [dict get $arcRecord arcs]
    set netlist [::aged_sense::build_path netlist $corner $name.spice]
    lassign [::aged_sense::grid::kit_axes $name] slews loads
    set rows [list [lindex $slews 0] [lindex $slews end]]
    set corners [list [lindex $loads 0] [lindex $loads end]]
    set points {}
    foreach spec [table_specs $arcs] {
        lappend points {*}[missing_points $spec {} $rows $loads]
    }
    set base [::aged_sense::build_path runs $corner $name]
    set saved $::aged_sense::deck::settings
    set runs {}
    foreach label {chosen halved} {
        if {$label eq "halved"} {
            dict set ::aged_sense::deck::settings reltol [expr {[dict get $saved reltol] / 2.0}]
            dict set ::aged_sense::deck::settings step_share [expr {[dict get $saved step_share] / 2.0}]
        }
        dict set runs $label [arc_runs $record $corner $netlist $base convergence_$label $points table]
        set ::aged_sense::deck::settings $saved
    }
    ::aged_sense::deck::submit [lmap run [concat {*}[dict values $runs]] {lindex $run 0}]
    foreach label {chosen halved} {
        set $label {}
        foreach run [dict get $runs $label] {
            lappend $label {*}[read_arc_run $run $record]
        }
    }
    set moves {}
    foreach a $chosen b $halved {
        if {[lsearch -real -exact $corners [dict get $a load]] < 0} {
            continue
        }
        set first [figures $a]
        set second [figures $b]
        if {[dict exists $a charge]} {
            dict set first energy [point_energy $a]
            dict set second energy [point_energy $b]
        }
        dict for {field value} $first {
            lappend moves [dict create key [dict get $a key] slew [dict get $a slew] load [dict get $a load] \
                field $field chosen $value halved [dict get $second $field] \
                move [expr {abs($value - [dict get $second $field])}]]
        }
    }
    return $moves
}

# Confirmation: one transient per sensitisation at the middle point of the kit's grid;
# returns the sensitisations that did not confirm, each naming arc, state and edge

proc ::aged_sense::char::confirm {name result} {
    if {[dict exists $result form]} {
        return [confirm_walk $name $result]
    }
    set record [simulation_record $name $result]
    set corner [::aged_sense::kit::get corner]
    set netlist [::aged_sense::build_path netlist $corner $name.spice]
    lassign [::aged_sense::grid::kit_axes $name $result] slews loads
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    set lines {}
    set ids {}
    set serial 0
    foreach spec [table_specs [dict get $result arcs]] {
        set id p[incr serial]
        set point [dict merge $spec [dict create id $id slew $slew load $load]]
        lappend ids $id $point
        lappend lines {*}[::aged_sense::measure::confirm_point $record $point] ""
    }
    set folder [::aged_sense::build_path runs $corner $name confirm]
    ::aged_sense::deck::prepare $folder [::aged_sense::deck::fill confirm.sp \
        [::aged_sense::deck::cell_mapping $record $corner $netlist confirm [fixture $record] [list @POINTS@ [join $lines \n]]]]
    ::aged_sense::deck::submit [list $folder]
    set values [::aged_sense::measure::read_log [file join $folder run.log]]
    set unconfirmed {}
    foreach {id point} $ids {
        set state [::aged_sense::switch::vector_text [dict get $point side]]
        if {$state eq ""} {
            set state "(no side inputs)"
        }
        set what "[dict get $point type] arc $name [dict get $point pin] in state $state, [dict get $point input_edge] input to [dict get $point output_edge] output"
        if {[dict get $point type] eq "three_state_disable"} {
            if {![dict exists $values h_$id] || ![dict exists $values e_$id]} {
                lappend unconfirmed "$what: the holding current was not measured in [file join $folder deck.sp]"
            } elseif {[dict get $values h_$id] == 0 || abs([dict get $values e_$id]) >= [limit confirm_share] * abs([dict get $values h_$id])} {
                lappend unconfirmed "$what: the holding current went from [dict get $values h_$id] A to [dict get $values e_$id] A"
            }
        } elseif {![dict exists $values l_$id] || ![dict exists $values u_$id]} {
            lappend unconfirmed "$what: the output did not cross 10% and 90% that way in [file join $folder deck.sp]"
        }
    }
    return $unconfirmed
}

# Confirmation of a cell that holds state: one transient walks through every change out of every
# known state, one change a lead-in step at the kit's middle slew and load, and the output must
# sit within 10% of the supply of the switch-level value at the end of each step

proc ::aged_sense::char::confirm_walk {name result} {
    set record [simulation_record $name $result]
    set corner [::aged_sense::kit::get corner]
    set netlist [::aged_sense::build_path netlist $corner $name.spice]
    set vdd [dict get [::aged_sense::kit::header_facts] vdd]
    set out [::aged_sense::measure::output_net $record]
    lassign [::aged_sense::grid::kit_axes $name $result] slews loads
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    set ramp [expr {[::aged_sense::measure::ramp $slew rise] * 1e-9}]
    set step [::aged_sense::measure::lead_step $ramp]
    set steps [::aged_sense::storage::walk_steps $record $out]

    set vector [lindex $steps 0]
    set waves [::aged_sense::measure::step_waves $vector [lrange $steps 1 end] $step $ramp]
    set at [::aged_sense::deck::setting start]
    set checks {}
    foreach change [lrange $steps 1 end] {
        lassign $change pin value expected
        set at [expr {$at + $step}]
        lappend checks [list [expr {$at - $ramp}] $expected "$pin=$value"]
    }
    set lines [lmap {input wave} $waves {::aged_sense::deck::pwl [string tolower $input] $wave}]
    lappend lines "alter cload = [::aged_sense::deck::number [expr {$load * 1e-12}]]" "delete all" "save v($out)" \
        "tran [::aged_sense::deck::number [expr {[::aged_sense::deck::setting step_share] * $ramp}]] [::aged_sense::deck::number $at] 0 [::aged_sense::deck::number [expr {[::aged_sense::deck::setting step_share] * $ramp}]]"
    set index 0
    foreach check $checks {
        lappend lines "meas tran c[incr index]_p1 find v($out) at=[::aged_sense::deck::number [lindex $check 0]]"
    }
    set folder [::aged_sense::build_path runs $corner $name confirm]
    ::aged_sense::deck::prepare $folder [::aged_sense::deck::fill confirm.sp \
        [::aged_sense::deck::cell_mapping $record $corner $netlist confirm sequence [list @POINTS@ [join $lines \n]]]]
    ::aged_sense::deck::submit [list $folder]
    set values [::aged_sense::measure::read_log [file join $folder run.log]]
    set unconfirmed {}
    set index 0
    set sequence [::aged_sense::switch::vector_text $vector]
    foreach check $checks {
        lassign $check time expected change
        append sequence ", $change"
        set name c[incr index]_p1
        if {$expected eq "X"} {
            continue
        }
        if {![dict exists $values $name]} {
            lappend unconfirmed "$out was not measured after $sequence in [file join $folder deck.sp]"
        } elseif {abs([dict get $values $name] - $expected * $vdd) > 0.1 * $vdd} {
            lappend unconfirmed [format "%s sits at %.3f V, not at %s, after %s in %s" $out [dict get $values $name] $expected $sequence [file join $folder deck.sp]]
        }
    }
    return $unconfirmed
}
