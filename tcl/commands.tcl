# The user commands

namespace eval ::aged_sense {
    variable build build
    variable cells {}
    namespace export define_cell discover_arcs set_stress char_cell write_liberty
}

proc ::aged_sense::build_path {args} {
    variable build
    return [file join $build {*}$args]
}

# Results are written to a temporary file and renamed, so a failed step leaves no partial file

proc ::aged_sense::write_file {file text} {
    file mkdir [file dirname $file]
    set temporary $file.partial
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $file
}

proc ::aged_sense::write_dict {file comment value} {
    set text "# $comment\n"
    dict for {key item} $value {
        append text [list $key $item] "\n"
    }
    write_file $file $text
}

# The text of a file, or an error naming what was looked for

proc ::aged_sense::read_text {file what} {
    if {![file readable $file]} {
        error "$what not found: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::aged_sense::read_dict {file what} {
    set text [read_text $file $what]
    set value [dict create]
    foreach line [split $text "\n"] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} length] || $length != 2} {
            error "$what $file: cannot read line '$line'"
        }
        dict set value {*}$line
    }
    return $value
}

proc ::aged_sense::parse_options {command arguments spec} {
    set options [dict create]
    foreach {name default} $spec {
        if {$default ne "required" && $default ne "flag"} {
            dict set options $name $default
        } elseif {$default eq "flag"} {
            dict set options $name 0
        }
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![dict exists $spec $option]} {
            error "$command: unknown option '$option' (known: [join [dict keys $spec] " "])"
        }
        if {[dict get $spec $option] eq "flag"} {
            dict set options $option 1
            continue
        }
        if {[llength $arguments] == 0} {
            error "$command: option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    dict for {name default} $spec {
        if {$default eq "required" && ![dict exists $options $name]} {
            error "$command: option $name is required"
        }
    }
    return $options
}

proc ::aged_sense::cell_record {name} {
    return [read_dict [build_path cells $name.tcl] "cell record of $name (run define_cell first)"]
}

# Select the kit of the named cells, which must all belong to one

proc ::aged_sense::use_cells {names} {
    set found {}
    foreach name $names {
        set record [cell_record $name]
        if {![dict exists $record kit]} {
            error "cell record of $name names no kit (run define_cell again)"
        }
        if {[dict get $record kit] ni $found} {
            lappend found [dict get $record kit]
        }
    }
    if {[llength $found] > 1} {
        error "the cells [join $names " "] belong to the kits [join $found " and "], and one command takes the cells of one kit"
    }
    if {[llength $found] == 1} {
        kit::select [lindex $found 0]
    }
    return [kit::name]
}

# Select the one kit of several corners

proc ::aged_sense::use_corners {corners} {
    set kits [lsort -unique [lmap corner $corners {kit::of_corner $corner}]]
    if {[llength $kits] > 1} {
        error "the corners [join $corners " "] belong to the kits [join $kits " and "], and one run takes the corners of one kit"
    }
    return [kit::use_corner [lindex $corners 0]]
}

# Select the kit of a corner and check that the named cells belong to it

proc ::aged_sense::use_corner {corner names} {
    set kit [kit::use_corner $corner]
    foreach name $names {
        set record [cell_record $name]
        if {![dict exists $record kit] || [dict get $record kit] ne $kit} {
            error "$name does not belong to kit $kit of corner $corner"
        }
    }
    return $kit
}

proc ::aged_sense::arc_record {name} {
    return [read_dict [build_path arcs $name.tcl] "arcs of $name (run discover_arcs first)"]
}

# Whether a cell holds state, by the form that discover_arcs found

proc ::aged_sense::holds_state {name} {
    return [dict exists [arc_record $name] form]
}

# define_cell NAME -netlist FILE ?-mirror? ?-kit KIT?
#
# The cell belongs to the given kit, or to the one selected last, and selects it.

proc ::aged_sense::define_cell {name args} {
    variable cells
    set options [parse_options define_cell $args [list -netlist required -mirror flag -kit [kit::name]]]
    kit::select [dict get $options -kit]
    set file [dict get $options -netlist]
    set record [netlist::read_file $file $name]
    set record [dict merge $record [switch::port_roles $record]]
    dict set record netlist $file
    dict set record kit [kit::name]

    # A cell that holds state has no gate signals, and netgen mirrors it instead
    set looped [switch::has_loop $record]
    if {!$looped} {
        set signals [switch::gate_signals $record]
    }

    set report "mirror of $name against the kit netlist: "
    if {[dict get $options -mirror]} {
        if {[kit::own $name] ne ""} {
            set kit [netlist::derived_record $name]
        } else {
            set kit [netlist::read_subckt [kit::subckt_text $name] $name "kit netlist" [kit::get ignored]]
        }
        if {$looped} {
            set differences [lvs::mirror_differences $record $kit]
        } else {
            set differences [netlist::mirror_differences $record $signals $kit [switch::gate_signals $kit]]
        }
        if {[llength $differences] > 0} {
            write_file [build_path cells $name.mirror] "$report[llength $differences] differences\n[join $differences \n]\n"
            error "define_cell $name: the netlist does not mirror the kit:\n  [join $differences "\n  "]"
        }
        if {$looped} {
            append report "every device within 1%, each matched uniquely by netgen\n"
        } else {
            append report "every device within 1%\n"
        }
    } else {
        append report "not compared\n"
    }

    # The model include holds the devices of every cell record of the kit in the build and of this
    # cell; it is written first, so a kit that lacks a device leaves no record behind
    if {[kit::get cut]} {
        set devices [lmap device [dict get $record devices] {dict get $device model}]
        foreach recordFile [glob -nocomplain -directory [build_path cells] *.tcl] {
            set other [read_dict $recordFile "cell record"]
            if {[file tail $recordFile] ne "$name.tcl" && [dict exists $other kit] && [dict get $other kit] eq [kit::name]} {
                foreach device [dict get $other devices] {
                    lappend devices [dict get $device model]
                }
            }
        }
        models::write $devices
    }

    write_file [build_path cells $name.mirror] $report
    write_dict [build_path cells $name.tcl] "cell record of $name, read from $file by define_cell" $record

    # The fresh corner simulates the cell with its fingers merged
    write_file [build_path netlist [kit::get corner] $name.spice] \
        [netlist::corner_netlist $record "generated by define_cell from $file, parallel fingers merged; do not edit"]

    if {$name ni $cells} {
        lappend cells $name
    }
    return $name
}

# discover_arcs NAMES ?-jobs N?
#
# The kit comparison is written before the confirmation runs and never stops the command;
# a sensitisation that does not confirm does, and no arc file is then written.

proc ::aged_sense::discover_arcs {names args} {
    set options [parse_options discover_arcs $args [list -jobs [default_jobs]]]
    use_cells $names
    deck::configure [dict get $options -jobs]
    set results [dict create]
    foreach name $names {
        set result [switch::analyse [cell_record $name]]
        dict set results $name $result
        set lines [kitdiff $result]
        write_file [build_path arcs $name.kitdiff] "[join $lines \n]\n"
        foreach line $lines {
            puts "kitdiff $name: $line"
        }
    }
    set unconfirmed [run_cells discover_arcs $names [list apply {{results name} {
        ::aged_sense::char::confirm $name [dict get $results $name]
    }} $results]]
    set failures {}
    dict for {name misses} $unconfirmed {
        if {[llength $misses] > 0} {
            lappend failures "$name: [llength $misses] sensitisations not confirmed:\n    [join $misses "\n    "]"
        } else {
            write_dict [build_path arcs $name.tcl] "function and arcs of $name, written by discover_arcs" [dict get $results $name]
        }
    }
    if {[llength $failures] > 0} {
        error "discover_arcs failed:\n  [join $failures "\n  "]"
    }
    return [dict map {name result} $results {dict get $result arcs}]
}

# Comparison with the kit's tt Liberty: it records and never stops the flow
#
# Lines read "function PIN equal|unequal ...", "three_state PIN equal|unequal ...",
# "arc both|ours|kit|states OUTPUT PIN TYPE SENSE" and "when OUTPUT PIN SENSE ours CONDITION kit
# none"; "states" marks a kit's non_unate group that our groups of both senses cover.

proc ::aged_sense::kitdiff {result} {
    set name [dict get $result cell]
    set inputs [dict get $result inputs]
    set lines {}
    if {[catch {kit::comparison_cell $name} compared]} {
        return [list "kit: $compared"]
    }
    lassign $compared kitName kitCell body
    if {$kitCell ne $name} {
        lappend lines "twin: compared with $kitCell of kit $kitName"
    }
    set kitArcs {}
    set kitWhen {}
    if {[dict exists $result form]} {
        lappend lines {*}[kitdiff_form [dict get $result form] $body $inputs]
    }
    foreach pin [kit::groups $body pin] {
        set pinName [lindex [dict get $pin args] 0]
        set pinBody [dict get $pin body]

        # Constraint arcs sit under the constrained input
        if {[kit::attribute $pinBody direction] ni {output inout}} {
            foreach timing [kit::groups $pinBody timing] {
                lappend kitArcs [list $pinName [kit::attribute [dict get $timing body] related_pin] \
                    [kit::attribute [dict get $timing body] timing_type]]
            }
            continue
        }
        if {![dict exists $result functions $pinName]} {
            lappend lines "function $pinName unequal: the kit has an output we lack"
            continue
        }
        if {[dict exists $result form]} {
            set ours [dict get $result functions $pinName]
            set theirs [string map {" " ""} [kit::attribute $pinBody function]]
            lappend lines "function $pinName [expr {$ours eq $theirs ? "equal" : "unequal"}]: ours $ours, kit $theirs"
            set table {}
        } else {
            set table [dict get $result truth $pinName]
            lappend lines [compare_function function $pinName [dict get $result functions $pinName] \
                [kit::attribute $pinBody function] $inputs [lmap value $table {expr {$value eq "Z" ? "-" : $value}}]]
        }
        set kitThree [kit::attribute $pinBody three_state]
        if {$kitThree ne "" || [dict exists $result three_state $pinName]} {
            set ours [expr {[dict exists $result three_state $pinName] ? [dict get $result three_state $pinName] : "0"}]
            lappend lines [compare_function three_state $pinName $ours [expr {$kitThree eq "" ? "0" : $kitThree}] \
                $inputs [lmap value $table {expr {$value eq "Z"}}]]
        }
        foreach timing [kit::groups $pinBody timing] {
            set timingBody [dict get $timing body]
            set arc [list $pinName [kit::attribute $timingBody related_pin] \
                [kit::attribute $timingBody timing_type combinational] [kit::attribute $timingBody timing_sense]]
            lappend kitArcs $arc
            if {[kit::attribute $timingBody when] ne ""} {
                lappend kitWhen $arc
            }
        }
    }
    set ourArcs {}
    foreach arc [dict get $result arcs] {
        set base [list [dict get $arc output] [dict get $arc pin] [dict get $arc type]]
        if {[dict get $arc sense] ne "non_unate" || [dict get $arc type] ne "combinational"} {
            lappend ourArcs [concat $base [dict get $arc sense]]
            continue
        }
        foreach state [dict get $arc states] {
            set arcTuple [concat $base [dict get $state sense]]
            lappend ourArcs $arcTuple
            if {$arcTuple ni $kitWhen} {
                lappend lines "when [join [lreplace $arcTuple 2 2] " "] ours [switch::when [dict get $state side]] kit none"
            }
        }
    }

    # A kit's non_unate group without when is the union of its states, which our groups of both
    # senses hold with their when
    set covered {}
    foreach arc $kitArcs {
        lassign $arc output pin type sense
        if {$sense eq "non_unate" && $arc ni $kitWhen && [list $output $pin $type positive_unate] in $ourArcs
                && [list $output $pin $type negative_unate] in $ourArcs} {
            lappend covered $arc
        }
    }
    foreach arc [lsort -unique [concat $ourArcs $kitArcs]] {
        set where [expr {$arc in $ourArcs ? ($arc in $kitArcs ? "both" : "ours") : ($arc in $covered ? "states" : "kit")}]
        lappend lines "arc $where [join $arc " "]"
    }
    return $lines
}

# The form of a cell that holds state against the kit's ff or latch group, attribute by
# attribute over every input vector; lines "form KIND equal|unequal ..." and "KIND ATTRIBUTE
# equal|unequal ..."

proc ::aged_sense::kitdiff_form {form body inputs} {
    lassign [storage::liberty_group $form] kind variables ours
    set kitKind ""
    foreach candidate {ff latch} {
        if {[llength [kit::groups $body $candidate]] > 0} {
            set kitKind $candidate
            set theirs [dict create]
            set group [lindex [kit::groups $body $candidate] 0]
            foreach name {clocked_on next_state enable data_in clear preset} {
                set value [kit::attribute [dict get $group body] $name]
                if {$value ne ""} {
                    dict set theirs $name $value
                }
            }
        }
    }
    if {$kitKind ne $kind} {
        return [list "form unequal: ours $kind, kit [expr {$kitKind eq "" ? "none" : $kitKind}]"]
    }
    set lines [list "form $kind equal: ours $kind, kit $kitKind"]
    foreach name [lsort -unique [concat [dict keys $ours] [dict keys $theirs]]] {
        if {![dict exists $ours $name] || ![dict exists $theirs $name]} {
            lappend lines "$kind $name unequal: ours [expr {[dict exists $ours $name] ? [dict get $ours $name] : "none"}], kit [expr {[dict exists $theirs $name] ? [dict get $theirs $name] : "none"}]"
            continue
        }
        set expected [lmap vector [switch::vectors $inputs] {switch::evaluate_function [dict get $ours $name] $vector}]
        lappend lines [compare_function $kind $name [dict get $ours $name] [dict get $theirs $name] $inputs $expected]
    }
    return $lines
}

# One function compared by truth table; expected holds 0, 1 or - (not compared) for each vector

proc ::aged_sense::compare_function {kind pin ours theirs inputs expected} {
    set unequal {}
    foreach vector [switch::vectors $inputs] value $expected {
        if {$value eq "-"} {
            continue
        }
        if {[catch {switch::evaluate_function $theirs $vector} kitValue]} {
            return "$kind $pin unequal: ours $ours, kit $theirs unreadable: $kitValue"
        }
        if {$kitValue != $value} {
            lappend unequal [switch::vector_text $vector]
        }
    }
    if {[llength $unequal] == 0} {
        return "$kind $pin equal: ours $ours, kit $theirs"
    }
    return "$kind $pin unequal: ours $ours, kit $theirs, at [join $unequal " "]"
}

# The entry of a bench furthest past its allowance, by its ratio to it

proc ::aged_sense::worst_entry {entries} {
    set worst {}
    foreach entry $entries {
        if {$worst eq "" || [dict get $entry ratio] > [dict get $worst ratio]} {
            set worst $entry
        }
    }
    return $worst
}

# Runs a command for each cell in the pool; returns cell to result, or fails naming every failure

proc ::aged_sense::run_cells {what names command} {
    set bodies {}
    foreach name $names {
        lappend bodies $name [concat $command [list $name]]
    }
    set results [dict create]
    set failures {}
    dict for {name outcome} [deck::run_all $bodies] {
        lassign $outcome status value
        if {$status ne "ok"} {
            lappend failures "$name: $value"
        } else {
            dict set results $name $value
        }
    }
    if {[llength $failures] > 0} {
        error "$what failed:\n  [join $failures "\n  "]"
    }
    return $results
}

# char_cell NAMES -corner CORNER ?-jobs N?
#
# Several cells may be named at once; their runs then share the pool.

proc ::aged_sense::char_cell {names args} {
    set options [parse_options char_cell $args [list -corner required -jobs [default_jobs]]]
    deck::configure [dict get $options -jobs]
    set corner [dict get $options -corner]
    use_corner $corner $names

    # Every arc of every cell refines on its own, so all share the pool
    set bodies {}
    foreach name $names {
        foreach part [char::parts $name] {
            set command [expr {$part in {pincap power} ? [list char::$part $name $corner] : [list char::arc $name $corner $part]}]
            lappend bodies [list $name $part] [list namespace eval ::aged_sense $command]
        }
    }
    set results [dict create]
    set failed [dict create]
    set failures {}
    dict for {entry outcome} [deck::run_all $bodies] {
        lassign $entry name part
        lassign $outcome status value
        if {$status ne "ok"} {
            lappend failures "$name $part: $value"
            dict set failed $name 1
        } else {
            dict set results $name $part $value
        }
    }

    # A cell with a failed part writes no measurement file
    foreach name $names {
        if {![dict exists $failed $name]} {
            char::assemble $name $corner [dict get $results $name]
        }
    }
    if {[llength $failures] > 0} {
        error "char_cell at corner $corner failed:\n  [join $failures "\n  "]"
    }
    return $names
}

# CORNER ?JOBS? from the command line of a bench script, or its usage and exit status 2

proc ::aged_sense::corner_arguments {script arguments} {
    lassign $arguments corner jobs
    if {$corner eq "" || [llength $arguments] > 2} {
        puts stderr "usage: tclsh $script CORNER ?JOBS?"
        exit 2
    }
    if {$jobs eq ""} {
        set jobs [default_jobs]
    }
    return [list $corner $jobs]
}

proc ::aged_sense::default_jobs {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# Exclusion entries of a cell that leave its tables out: all but those of the nets of the path
# bench, which judge its pin capacitance on a net and leave it out of the release alone

proc ::aged_sense::table_exclusions {entries} {
    return [lmap entry $entries {expr {[lindex $entry 5] eq "nets" ? [continue] : $entry}}]
}

# write_liberty -corner CORNER -out FILE ?-cells NAMES? ?-view? ?-measured?
#
# With -view, the view of the cells whose output carries a capacitance, indexed by the external
# capacitor, for signoff's arcs check. With -measured, the library of the measured cells that the
# benches before the final write read. Both keep a cell that only the nets of the path bench leave
# out, since those judge its pin capacitance on a net and not its tables.

proc ::aged_sense::write_liberty {args} {
    variable cells
    set options [parse_options write_liberty $args [list -corner required -out required -cells $cells -view flag -measured flag]]
    set names [dict get $options -cells]
    if {[llength $names] == 0} {
        error "write_liberty: no cells defined (call define_cell first, or give -cells)"
    }
    set corner [dict get $options -corner]
    use_corner $corner $names
    set excluded [read_dict [build_path checks $corner excluded.tcl] \
        "exclusion list of corner $corner (run the held-out bench first)"]
    if {[dict get $options -view] || [dict get $options -measured]} {
        set excluded [dict map {name entries} $excluded {table_exclusions $entries}]
    }
    set text [liberty::library $corner $names $excluded [dict get $options -view]]
    write_file [dict get $options -out] $text
    return [dict get $options -out]
}

# check_convergence NAMES -corner CORNER ?-jobs N?: the moves, written to build/checks

proc ::aged_sense::check_convergence {names args} {
    set options [parse_options check_convergence $args [list -corner required -jobs [default_jobs]]]
    deck::configure [dict get $options -jobs]
    set corner [dict get $options -corner]
    use_corner $corner $names
    set result [run_cells check_convergence $names [list apply {{corner name} {::aged_sense::char::convergence $name $corner}} $corner]]
    write_dict [build_path checks $corner convergence.tcl] \
        "convergence moves at the four grid corners, written by check_convergence" $result
    return $result
}

# set_stress NAMES -prefactor A_REF ?-pbti {PREFACTOR EXPONENT ACTIVATION}? ?options?
#
# Writes, for each stamp, build/stress/CORNER.tcl with the SP and shift of every shifted device
# and the aged netlists build/netlist/CORNER/CELL.spice, where CORNER is FRESH_bti_LABEL with PBTI
# and FRESH_nbti_LABEL without, FRESH being the kit's fresh corner. The kit has no ageing data, so every value given here is an
# assumption, and the files say so.

proc ::aged_sense::set_stress {names args} {
    set options [parse_options set_stress $args {
        -prefactor required -pbti {} -probability {* 0.5} -phases {} -tref 25 -exponent 0.2 -activation 0.1
        -temperature 125 -lifetime 10 -intervals 400 -stamps {{10y 400}}
        -temperatures {} -ambient {} -rthermal {} -population {} -toggles {}
    }]
    use_cells $names
    set model [stress::evaluate $names $options]
    set assumed [dict filter $options key -*]
    set note [expr {[llength [dict get $options -pbti]] > 0
        ? "assumed stress inputs, both the NBTI and the PBTI coefficients: the kit has no ageing data"
        : "assumed stress inputs: the kit has no ageing data"}]
    set written {}
    foreach stamp [dict get $options -stamps] {
        lassign $stamp label index
        set corner [stress::corner $label [dict get $options -pbti]]
        set time [lindex [dict get $model stamps] [expr {$index - 1}]]
        set report [dict create corner $corner assumed $assumed note $note \
            interval $index seconds $time years [expr {$time / $stress::year}] \
            prefactor_at_stress [dict map {kind values} [dict get $model a] {lindex $values [expr {$index - 1}]}]]
        if {[llength [dict get $model loop]] > 0} {
            dict set report loop [::aged_sense::thermal::summary $options [dict get $model loop]]
        }
        dict for {name devices} [dict get $model cells] {
            dict for {device entry} $devices {
                dict set report cells $name $device [dict create kind [dict get $entry kind] sp [dict get $entry sp] \
                    shift [lindex [dict get $entry shifts] [expr {$index - 1}]]]
            }
        }
        set stressFile [build_path stress $corner.tcl]
        write_dict $stressFile "stress at $label, written by set_stress from assumed inputs (the kit has no ageing data)" $report
        foreach name $names {
            set record [cell_record $name]
            set sources [dict map {device entry} [dict get $report cells $name] {
                expr {[dict get $entry kind] eq "nmos" ? -[dict get $entry shift] : [dict get $entry shift]}
            }]
            write_file [build_path netlist $corner $name.spice] \
                [stress::aged_netlist $record $sources [dict get $record netlist] $stressFile]
        }
        lappend written $corner
    }
    return $written
}
