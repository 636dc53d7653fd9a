# The model include: the kit's model section cut down to the devices the cell set uses

namespace eval ::aged_sense::models {}

# Statements of a SPICE text as lists of physical lines, continuation lines joined to their
# statement; comment and blank lines are dropped

proc ::aged_sense::models::statements {text} {
    set result {}
    foreach raw [split $text \n] {
        set line [string trimright $raw]
        set trimmed [string trimleft $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+" && [llength $result] > 0} {
            lset result end [concat [lindex $result end] [list $line]]
            continue
        }
        lappend result [list $line]
    }
    return $result
}

proc ::aged_sense::models::card {statement} {
    return [string tolower [lindex [regexp -inline {\S+} [lindex $statement 0]] 0]]
}

proc ::aged_sense::models::unquote {word} {
    return [string trim $word "\"'"]
}

proc ::aged_sense::models::read_file {file} {
    return [::aged_sense::read_text $file "kit model file"]
}

# Walk a section of a model library, following its includes, into kept lines and named blocks
#
# state: dict with params (list of {names references lines}), options (lines), blocks (name to
# {kind lines}), files (every file read, in order)

proc ::aged_sense::models::walk {stateVar file section} {
    upvar 1 $stateVar state
    dict lappend state files $file
    set inside [expr {$section eq ""}]
    set found $inside
    set block {}
    foreach statement [statements [read_file $file]] {
        set card [card $statement]
        set words [regexp -all -inline {\S+} [join $statement " "]]
        if {!$inside} {
            if {$card eq ".lib" && [llength $words] == 2 && [string equal -nocase [lindex $words 1] $section]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[llength $block] > 0} {
            lappend block $statement
            if {$card eq ".ends"} {
                set name [string tolower [lindex $block 0 1]]
                dict set state blocks $name [dict create kind subckt lines [join [concat {*}[lrange $block 1 end]] \n]]
                set block {}
            }
            continue
        }
        switch -- $card {
            .endl {
                if {$section ne ""} {
                    break
                }
                error "$file: .endl outside a section"
            }
            .include - .inc {
                set target [unquote [lindex $words 1]]
                walk state [file join [file dirname $file] $target] ""
            }
            .lib {
                if {[llength $words] != 3} {
                    error "$file: cannot read '[lindex $statement 0]'"
                }
                walk state [file join [file dirname $file] [unquote [lindex $words 1]]] [lindex $words 2]
            }
            .param {
                dict lappend state params [list [defined $statement] [references $statement] [join $statement \n]]
            }
            .option - .options {
                dict lappend state options [join $statement \n]
            }
            .subckt {
                set block [list [list .subckt [string tolower [lindex $words 1]]] $statement]
            }
            .model {
                dict set state blocks [string tolower [lindex $words 1]] [dict create kind model lines [join $statement \n]]
            }
            default {
                error "$file: '[lindex $words 0]' is not read in a model section"
            }
        }
    }
    if {!$found} {
        error "$file has no section $section"
    }
    if {[llength $block] > 0} {
        error "$file: subcircuit [lindex $block 0 1] has no .ends"
    }
}

# Names a .param statement defines, and every name its text refers to

proc ::aged_sense::models::defined {statement} {
    set text [join $statement " "]
    regsub {^\s*\.param} $text "" text
    regsub {^\s*\+} $text "" text
    return [lmap {whole name} [regexp -all -inline {(?:^|[\s+])([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)} [string map {"\n+" " "} $text]] {
        string tolower $name
    }]
}

proc ::aged_sense::models::references {text} {
    set names {}
    foreach {whole name} [regexp -all -inline {(?:^|[^A-Za-z0-9_.])([A-Za-z_][A-Za-z0-9_]*)} [join $text " "]] {
        lappend names [string tolower $name]
    }
    return [lsort -unique $names]
}

# The text of the include for a list of device models, from one section of the kit's library

proc ::aged_sense::models::generate {root library section devices} {
    set state [dict create params {} options {} blocks {} files {}]
    walk state $library $section

    # Blocks of the devices, and the blocks they instantiate
    set wanted [lmap device $devices {string tolower $device}]
    set kept {}
    while {[llength $wanted] > 0} {
        set wanted [lassign $wanted name]
        if {$name in $kept} {
            continue
        }
        if {![dict exists $state blocks $name]} {
            error "device model $name is not defined in section $section of $library"
        }
        lappend kept $name
        foreach reference [references [dict get $state blocks $name lines]] {
            if {[dict exists $state blocks $reference] && $reference ni $kept} {
                lappend wanted $reference
            }
        }
    }

    # Parameters the kept blocks need, and those they need in turn
    set needed [dict create]
    foreach name $kept {
        foreach reference [references [dict get $state blocks $name lines]] {
            dict set needed $reference 1
        }
    }
    set params [dict get $state params]
    set chosen [lrepeat [llength $params] 0]
    set changed 1
    while {$changed} {
        set changed 0
        set index 0
        foreach param $params {
            lassign $param names references
            if {![lindex $chosen $index]} {
                foreach name $names {
                    if {[dict exists $needed $name]} {
                        lset chosen $index 1
                        set changed 1
                        foreach reference $references {
                            dict set needed $reference 1
                        }
                        break
                    }
                }
            }
            incr index
        }
    }

    set lines [list "* generated by aged_sense::models from section $section of [relative $root $library]; do not edit"]
    lappend lines "* devices: [join $devices " "]"
    lappend lines "* read from [join [lmap file [dict get $state files] {relative $root $file}] " "]"
    lappend lines {*}[dict get $state options]
    foreach param $params use $chosen {
        if {$use} {
            lappend lines [lindex $param 2]
        }
    }
    foreach name $kept {
        lappend lines [dict get $state blocks $name lines]
    }
    return "[join $lines \n]\n"
}

proc ::aged_sense::models::relative {root file} {
    set root [file split [file normalize $root]]
    set file [file normalize $file]
    set parts [file split [file normalize $file]]
    if {[lrange $parts 0 [llength $root]-1] eq $root} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $file
}

# The include of the build, written by define_cell for the device models of every cell record

proc ::aged_sense::models::location {} {
    return [::aged_sense::build_path models [::aged_sense::kit::get corner].spice]
}

proc ::aged_sense::models::devices {path} {
    set channel [open $path r]
    set head [list [gets $channel] [gets $channel]]
    close $channel
    if {![regexp {^\* devices: (.*)$} [lindex $head 1] -> names]} {
        error "model include $path has no devices line; define_cell writes it"
    }
    return $names
}

proc ::aged_sense::models::write {devices} {
    set devices [lsort -unique $devices]
    set path [location]
    if {[file readable $path] && [devices $path] eq $devices} {
        return $path
    }
    ::aged_sense::write_file $path [generate [::aged_sense::kit::root] [::aged_sense::kit::path models] \
        [::aged_sense::kit::get section] $devices]
    return $path
}

# The include for a deck, which must hold every device model the deck instantiates

proc ::aged_sense::models::include {devices} {
    set path [location]
    if {![file readable $path]} {
        error "model include not found: $path (define_cell writes it)"
    }
    set held [devices $path]
    foreach device [lsort -unique $devices] {
        if {$device ni $held} {
            error "device model $device is not in the model include $path, which holds [join $held " "]"
        }
    }
    return $path
}
