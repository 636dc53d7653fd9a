# The user commands

namespace eval ::aged_sense {
    variable build build
    variable cells {}
    namespace export define_cell discover_arcs char_cell write_liberty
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

proc ::aged_sense::read_dict {file what} {
    if {![file readable $file]} {
        error "$what not found: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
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

proc ::aged_sense::arc_record {name} {
    return [read_dict [build_path arcs $name.tcl] "arcs of $name (run discover_arcs first)"]
}

# define_cell NAME -netlist FILE ?-mirror?

proc ::aged_sense::define_cell {name args} {
    variable cells
    set options [parse_options define_cell $args {-netlist required -mirror flag}]
    set file [dict get $options -netlist]
    set record [netlist::read_file $file $name]
    set record [dict merge $record [switch::port_roles $record]]
    dict set record netlist $file
    set signals [switch::gate_signals $record]

    set report "mirror of $name against the kit netlist: "
    if {[dict get $options -mirror]} {
        set kit [netlist::read_subckt [kit::subckt_text $name] $name "kit netlist"]
        set differences [netlist::mirror_differences $record $signals $kit [switch::gate_signals $kit]]
        if {[llength $differences] > 0} {
            write_file [build_path cells $name.mirror] "$report[llength $differences] differences\n[join $differences \n]\n"
            error "define_cell $name: the netlist does not mirror the kit:\n  [join $differences "\n  "]"
        }
        append report "every device within 1%\n"
    } else {
        append report "not compared\n"
    }
    write_file [build_path cells $name.mirror] $report
    write_dict [build_path cells $name.tcl] "cell record of $name, read from $file by define_cell" $record

    # The fresh corner simulates the cell netlist itself
    set fresh [build_path netlist tt $name.spice]
    file mkdir [file dirname $fresh]
    file copy -force $file $fresh

    if {$name ni $cells} {
        lappend cells $name
    }
    return $name
}

# discover_arcs NAME

proc ::aged_sense::discover_arcs {name} {
    set record [cell_record $name]
    set inputs [dict get $record inputs]
    set outputs [dict get $record outputs]
    set tables [switch::truth_tables $record]
    set functions [dict create]
    set threeState [dict create]
    foreach output $outputs {
        set table [dict get $tables $output]
        dict set functions $output [switch::sop $inputs $table 1 Z]
        if {"Z" in $table} {
            dict set threeState $output [switch::sop $inputs $table Z]
        }
    }
    set arcs [switch::arcs $record $tables $inputs $outputs]
    set result [dict create cell $name inputs $inputs outputs $outputs \
        truth [dict filter $tables script {net table} {expr {$net in $outputs}}] \
        functions $functions three_state $threeState arcs $arcs]
    write_dict [build_path arcs $name.tcl] "function and arcs of $name, written by discover_arcs" $result

    set lines [kitdiff $result]
    write_file [build_path arcs $name.kitdiff] "[join $lines \n]\n"
    foreach line $lines {
        puts "kitdiff $name: $line"
    }
    return $arcs
}

# Comparison with the kit's tt Liberty: it records and never stops the flow

proc ::aged_sense::kitdiff {result} {
    set name [dict get $result cell]
    set inputs [dict get $result inputs]
    set lines {}
    if {[catch {kit::liberty_cell $name} body]} {
        return [list "kit: $body"]
    }
    set kitArcs {}
    foreach pin [kit::groups $body pin] {
        set pinName [lindex [dict get $pin args] 0]
        set pinBody [dict get $pin body]
        if {[kit::attribute $pinBody direction] ni {output inout}} {
            continue
        }
        set kitFunction [kit::attribute $pinBody function]
        if {![dict exists $result functions $pinName]} {
            lappend lines "function $pinName unequal: the kit has an output we lack"
            continue
        }
        set ours [dict get $result functions $pinName]
        set table [dict get $result truth $pinName]
        set unequal {}
        set index 0
        foreach vector [switch::vectors $inputs] {
            set value [lindex $table $index]
            incr index
            if {$value eq "Z"} {
                continue
            }
            if {[catch {switch::evaluate_function $kitFunction $vector} kitValue]} {
                lappend unequal "kit function unreadable: $kitValue"
                break
            }
            if {$kitValue != $value} {
                lappend unequal [switch::vector_text $vector]
            }
        }
        if {[llength $unequal] == 0} {
            lappend lines "function $pinName equal: ours $ours, kit $kitFunction"
        } else {
            lappend lines "function $pinName unequal: ours $ours, kit $kitFunction, at [join $unequal " "]"
        }
        foreach timing [kit::groups $pinBody timing] {
            set timingBody [dict get $timing body]
            lappend kitArcs [list $pinName [kit::attribute $timingBody related_pin] \
                [kit::attribute $timingBody timing_type combinational] [kit::attribute $timingBody timing_sense]]
        }
    }
    set ourArcs {}
    foreach arc [dict get $result arcs] {
        lappend ourArcs [list [dict get $arc output] [dict get $arc pin] [dict get $arc type] [dict get $arc sense]]
    }
    foreach arc [lsort -unique [concat $ourArcs $kitArcs]] {
        set where [expr {$arc in $ourArcs ? ($arc in $kitArcs ? "both" : "ours") : "kit"}]
        lappend lines "arc $where [join $arc " "]"
    }
    return $lines
}

# char_cell NAMES -corner CORNER ?-jobs N?
#
# Several cells may be named at once; their runs then share the pool.

proc ::aged_sense::char_cell {names args} {
    set options [parse_options char_cell $args [list -corner required -jobs [default_jobs]]]
    deck::configure [dict get $options -jobs]
    set corner [dict get $options -corner]
    set bodies {}
    foreach name $names {
        lappend bodies $name [list ::aged_sense::char::cell $name $corner]
    }
    set failures {}
    dict for {name outcome} [deck::run_all $bodies] {
        lassign $outcome status message
        if {$status ne "ok"} {
            lappend failures "$name: $message"
        }
    }
    if {[llength $failures] > 0} {
        error "char_cell at corner $corner failed:\n  [join $failures "\n  "]"
    }
    return $names
}

proc ::aged_sense::default_jobs {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# write_liberty -corner CORNER -out FILE ?-cells NAMES?

proc ::aged_sense::write_liberty {args} {
    variable cells
    set options [parse_options write_liberty $args [list -corner required -out required -cells $cells]]
    set names [dict get $options -cells]
    if {[llength $names] == 0} {
        error "write_liberty: no cells defined (call define_cell first, or give -cells)"
    }
    set text [liberty::library [dict get $options -corner] $names]
    write_file [dict get $options -out] $text
    return [dict get $options -out]
}

# check_convergence NAMES -corner CORNER ?-jobs N?: the moves, written to build/checks

proc ::aged_sense::check_convergence {names args} {
    set options [parse_options check_convergence $args [list -corner required -jobs [default_jobs]]]
    deck::configure [dict get $options -jobs]
    set corner [dict get $options -corner]
    set bodies {}
    foreach name $names {
        lappend bodies $name [list ::aged_sense::char::convergence $name $corner]
    }
    set result [dict create]
    set failures {}
    dict for {name outcome} [deck::run_all $bodies] {
        lassign $outcome status value
        if {$status ne "ok"} {
            lappend failures "$name: $value"
        } else {
            dict set result $name $value
        }
    }
    if {[llength $failures] > 0} {
        error "check_convergence failed:\n  [join $failures "\n  "]"
    }
    write_dict [build_path checks $corner convergence.tcl] \
        "convergence moves at the four grid corners, written by check_convergence" $result
    return $result
}
