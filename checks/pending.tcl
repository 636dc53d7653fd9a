# Pending rows that would hide an accuracy check

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}

namespace eval ::aged_sense::pending {
    variable configuration aged-sense
    # The views that signoff judges whole, one for each kit's library, and the arcs items of their
    # cells that may stand open on a released library under a tool: row
    variable views {aged-sense-view aged-sense-sg13g2-view}
    variable signoff_folder [file join [file dirname [file dirname [file normalize [info script]]]] signoff]
    variable view_kinds {delay slew energy}
    variable guarded {reference arcs}
    variable benches {heldout playback paths onestage nets mapping grid}
    variable excludable {heldout playback grid}
    variable titles {
        heldout "held-out bench" playback "playback bench" paths "path bench"
        onestage "one-stage cases of the path bench" nets "nets of the path bench" mapping "mapping bench"
        grid "cell judge of the grid"
    }
}

# Rows of the pending text, each a dict with its line number and either the parts of its
# key and its reason or why the line cannot be read

proc ::aged_sense::pending::rows {text} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            lappend rows [dict create line $number text $line error "cannot read a key and a reason"]
            continue
        }
        if {![regexp {^([^:]+):([^:]+)(?::(.+))?$} $key -> name check item]} {
            lappend rows [dict create line $number text $line error "key is not NAME:CHECK or NAME:CHECK:ITEM"]
            continue
        }
        lappend rows [dict create line $number key $key name $name check $check item $item reason $reason]
    }
    return $rows
}

# Whether NAME, a glob allowed, covers signoff's own configuration or one of its variants

proc ::aged_sense::pending::signoff_name {name} {
    variable configuration
    return [expr {[string match $name $configuration] || [string match $configuration-* $name]}]
}

# Whether an item CELL/CORNER/PIN-OUTPUT/TYPE names an arc that an exclusion list leaves out

proc ::aged_sense::pending::left_out {item exclusions} {
    if {![regexp {^([^/]+)/([^/]+)/([^/-]+)-([^/-]+)/([^/]+)$} $item -> cellPattern cornerPattern pin output type]} {
        return 0
    }
    dict for {corner cells} $exclusions {
        if {![string match $cornerPattern $corner]} {
            continue
        }
        dict for {cell entries} $cells {
            if {![string match $cellPattern $cell]} {
                continue
            }
            foreach entry $entries {
                lassign $entry entryPin entryOutput entryType
                if {$entryPin eq $pin && $entryOutput eq $output && $entryType eq $type} {
                    return 1
                }
            }
        }
    }
    return 0
}

# The cells of the view configurations' [library] lists

proc ::aged_sense::pending::views_cells {folder} {
    variable views
    set cells {}
    foreach view $views {
        foreach cell [view_cells [file join $folder $view.toml]] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    return $cells
}

proc ::aged_sense::pending::view_cells {file} {
    set text [::aged_sense::read_text $file "view configuration"]
    if {![regexp {\n\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} "\n$text" -> list]} {
        error "the view configuration $file lists no cells under \[library\]"
    }
    set cells [regexp -all -inline {"[^"]+"} $list]
    if {[llength $cells] == 0} {
        error "the view configuration $file lists no cells under \[library\]"
    }
    return [lmap cell $cells {string trim $cell \"}]
}

# Whether an arcs item CELL/CORNER/KIND/... names a delay, transition or energy item of one cell
# that the view lists

proc ::aged_sense::pending::stand_in_item {item cells args} {
    variable view_kinds
    set kinds [expr {[llength $args] > 0 ? $args : $view_kinds}]
    if {![regexp {^([^/*?\[]+)/[^/]+/([^/]+)/} $item -> cell kind]} {
        return 0
    }
    return [expr {$cell in $cells && $kind in $kinds}]
}

# Whether a row of a view names one arcs item exactly, for a fault of signoff itself

proc ::aged_sense::pending::view_tool_item {row} {
    variable views
    return [expr {[dict get $row name] in $views && [dict get $row check] eq "arcs" && [dict get $row item] ne ""
        && ![regexp {[*?\[\]]} [dict get $row item]] && [string match "tool:*" [dict get $row reason]]}]
}

# Reasons that one row is refused

proc ::aged_sense::pending::refusals {row exclusions checksFolder viewCells} {
    variable guarded
    variable benches
    variable excludable
    variable titles
    variable views
    set name [dict get $row name]
    set check [dict get $row check]
    set item [dict get $row item]
    set refusals {}

    # Nothing of the view may stand open, since signoff itself judges it in place of the items below,
    # but for one named delay or slew item that signoff's own deck gets wrong
    foreach view $views {
        if {[string match $name $view] && !([view_tool_item $row] && [stand_in_item $item $viewCells delay slew])} {
            lappend refusals "covers the view configuration $view, which is signed off whole"
        }
    }

    # Accuracy checks of signoff. Of its arcs items only the delay, transition and energy items of a
    # cell that the view lists may stand open, for signoff placing the index outside the pin.
    if {[signoff_name $name] && $name ni $views} {
        foreach part $guarded {
            if {[string match $check $part] && !($part eq "arcs" && [stand_in_item $item $viewCells] && [string match "tool:*" [dict get $row reason]])} {
                lappend refusals "covers signoff's $part items, which are accuracy checks"
            }
        }
    }

    # Misses of the benches themselves
    # The bare row miss:* is let through. It names the category of listed misses and covers
    # no test case, since tests/all.tcl reads only rows miss:FILE.test:TEST.
    if {[string match $name miss] && !($check eq "*" && $item eq "")} {
        foreach bench $benches {
            set title [dict get $titles $bench]
            if {[string match $check $bench.test]} {
                lappend refusals "lists a case of tests/$bench.test, the own test file of the $title, as a miss"
            }
            if {![string match $check $bench]} {
                continue
            }
            if {$bench ni $excludable} {
                lappend refusals "lists a result of the $title as a miss"
            } elseif {![left_out $item $exclusions]} {
                lappend refusals "lists a miss of the $title on an arc that no exclusion list leaves out"
            }
        }
    }

    # Benches that are built
    if {[string match $name unbuilt] && [string match $check checks]} {
        set pattern [expr {$item eq "" ? "*" : $item}]
        foreach script [lsort [glob -nocomplain -types f -directory $checksFolder *.tcl]] {
            set bench [file rootname [file tail $script]]
            if {[string match $pattern $bench]} {
                lappend refusals "calls the bench $bench unbuilt, but $script exists"
            }
        }
    }
    return $refusals
}

proc ::aged_sense::pending::problems {text exclusions checksFolder viewCells} {
    set problems {}
    foreach row [rows $text] {
        if {[dict exists $row error]} {
            lappend problems "line [dict get $row line], '[dict get $row text]': [dict get $row error]"
            continue
        }
        foreach refusal [refusals $row $exclusions $checksFolder $viewCells] {
            lappend problems "line [dict get $row line], [dict get $row key]: $refusal"
        }
    }
    return $problems
}

# Exclusion lists of every corner the held-out bench has run

proc ::aged_sense::pending::exclusions {buildFolder} {
    set exclusions [dict create]
    foreach file [lsort [glob -nocomplain -types f [file join $buildFolder checks * excluded.tcl]]] {
        set corner [file tail [file dirname $file]]
        dict set exclusions $corner [::aged_sense::read_dict $file "exclusion list of corner $corner"]
    }
    return $exclusions
}

proc ::aged_sense::pending::check {file buildFolder checksFolder {signoffFolder ""}} {
    variable signoff_folder
    if {$signoffFolder eq ""} {
        set signoffFolder $signoff_folder
    }
    if {![file readable $file]} {
        return [list "pending list not found: $file"]
    }
    if {[catch {views_cells $signoffFolder} viewCells]} {
        return [list $viewCells]
    }
    return [problems [::aged_sense::read_text $file "pending list"] [exclusions $buildFolder] $checksFolder $viewCells]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set file [file join signoff pending]
    set problems [aged_sense::pending::check $file $::aged_sense::build checks]
    foreach problem $problems {
        puts "refused: $problem"
    }
    if {[llength $problems] > 0} {
        exit 1
    }
    set count [llength [aged_sense::pending::rows [aged_sense::read_text $file "pending list"]]]
    puts "$file: $count rows, none puts an accuracy check on the pending list"
}
