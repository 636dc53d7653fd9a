# Held-out bench: positions, the bound, the worst pick, exclusions and what the flow wrote

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks heldout.tcl]

proc direct {key value} {
    return [dict create key $key slew 0.1 load 0.01 delay $value]
}

test positions-third {held-out points sit at one third of the first, middle and last interval in log space} -body {
    aged_sense::heldout::positions {0.01 0.1 1 10}
} -result {0.02154 0.2154 2.154}

test positions-centre {the second held-out points sit at the arithmetic centre of the same intervals} -body {
    aged_sense::heldout::positions {0.01 0.1 1 10} centre
} -result {0.055 0.55 5.5}

test bound-just-past-share {5.1% off misses and 4.9% off passes, both ways} -body {
    set directs [list [direct a 0.1] [direct b 0.1] [direct c 0.1] [direct d 0.1]]
    set tables [list [direct a 0.1051] [direct b 0.1049] [direct c 0.0949] [direct d 0.0951]]
    lmap entry [aged_sense::heldout::judge $directs $tables] {expr {[dict get $entry ratio] > 1.0}}
} -result {1 0 1 0}

test bound-just-past-floor {2.1 ps off a 20 ps delay misses and 1.9 ps passes} -body {
    set directs [list [direct a 0.02] [direct b 0.02]]
    set tables [list [direct a 0.0221] [direct b 0.0219]]
    lmap entry [aged_sense::heldout::judge $directs $tables] {expr {[dict get $entry ratio] > 1.0}}
} -result {1 0}

test span-judged {the 20% to 80% time of the waveform is judged with the crossings} -body {
    set crossings {0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09}
    set stretched {0.01 0.0185 0.03 0.04 0.05 0.06 0.07 0.0835 0.09}
    set entries [aged_sense::heldout::judge [list [dict create key k slew 0.1 load 0.01 delay 0.05 crossings $crossings]] \
        [list [dict create key k delay 0.05 crossings $stretched]]]
    lmap entry $entries {
        if {[dict get $entry ratio] <= 1.0} continue
        dict get $entry figure
    }
} -result {span2080}

test worst-both-orders {the worst entry of a table is the one furthest past its allowance, in either order} -body {
    set small [dict create key k figure ecsm10 ratio 0.5]
    set large [dict create key k figure ecsm90 ratio 1.5]
    list [dict get [aged_sense::heldout::worst [list $small $large]] k figure] \
        [dict get [aged_sense::heldout::worst [list $large $small]] k figure]
} -result {ecsm90 ecsm90}

test exclusions-named {a table past the bound names its arc with the error, one within it nothing} -body {
    set worst [dict create \
        {A Y B=0 fall combinational} [dict create figure ecsm50 error 0.004 run 0.05 ratio 1.6 slew 0.1 load 0.01] \
        {B Y A=0 fall combinational} [dict create figure ecsm50 error 0.001 run 0.05 ratio 0.4 slew 0.1 load 0.01]]
    aged_sense::heldout::exclusions $worst
} -result {{A Y combinational ecsm50 {4.00 ps (8.0%) at B=0, 0.1 ns, 0.01 pF} heldout}}

test missing-exclusion-list {write_liberty fails when the exclusion list is missing} -body {
    set ::aged_sense::build [scratch heldout-missing]
    file mkdir [file join $::aged_sense::build cells]
    file copy build/cells/sky130_fd_sc_hd__inv_8.tcl [file join $::aged_sense::build cells]
    set result [failure {write_liberty -corner tt -out [file join $::aged_sense::build lib.lib] -cells sky130_fd_sc_hd__inv_8}]
    set ::aged_sense::build build
    set result
} -match glob -result "exclusion list of corner tt (run the held-out bench first) not found: *excluded.tcl"

test garbled-measurements {a garbled measurement file stops the bench} -body {
    set ::aged_sense::build [scratch heldout-garbled]
    foreach folder {cells arcs} {
        file mkdir [file join $::aged_sense::build $folder]
        file copy build/$folder/sky130_fd_sc_hd__inv_8.tcl [file join $::aged_sense::build $folder]
    }
    write_text [file join $::aged_sense::build meas tt sky130_fd_sc_hd__inv_8.tcl] "# measured\nslews {0.01 0.1}\nloads 0.1 garbled line\n"
    set result [failure {aged_sense::heldout::run sky130_fd_sc_hd__inv_8 tt 1}]
    set ::aged_sense::build build
    set result
} -match glob -result "*measurements of sky130_fd_sc_hd__inv_8 at corner tt * cannot read line*"

test flow-report {the flow's held-out report covers every cell, with a worst entry for every table at the thirds and at the centres} -body {
    set report [aged_sense::read_dict build/checks/tt/heldout.tcl heldout]
    set problems {}
    foreach cell $flowCells {
        if {![dict exists $report $cell]} {
            lappend problems "$cell has no held-out report"
            continue
        }
        set tables [llength [aged_sense::char::table_specs [dict get [aged_sense::arc_record $cell] arcs]]]
        if {[dict size [dict get $report $cell worst]] != $tables} {
            lappend problems "$cell: [dict size [dict get $report $cell worst]] tables judged of $tables"
        }
        if {[llength [dict get $report $cell directs]] != 18 * $tables} {
            lappend problems "$cell: [llength [dict get $report $cell directs]] direct runs for $tables tables"
        }
        foreach place {third centre} {
            if {[dict size [dict get $report $cell places $place]] != $tables} {
                lappend problems "$cell: [dict size [dict get $report $cell places $place]] tables judged at the $place points of $tables"
            }
        }
    }
    set problems
} -result {}

# A row may name the corners by a pattern such as tt_bti_*, since one list serves every stamp
test exclusions-listed {every arc or cell the flow left out, at any corner, has its row in signoff/pending} -body {
    set keys {}
    foreach line [split [read_text signoff/pending] \n] {
        if {[regexp {^(\S+)\s} $line -> key]} {
            lappend keys $key
        }
    }
    set missing {}
    set corners {}
    foreach file [glob build/checks/*/excluded.tcl] {
        set corner [file tail [file dirname $file]]
        lappend corners $corner
        dict for {cell entries} [aged_sense::read_dict $file excluded] {
            set arcs [llength [dict get [aged_sense::arc_record $cell] arcs]]
            if {[llength $entries] >= $arcs} {
                set wanted [list aged-sense:liberty:$cell/$corner/present]
            } else {
                set wanted [lmap entry $entries {
                    lassign $entry pin output type figure text source
                    set key miss:$source:$cell/$corner/$pin-$output/$type
                }]
            }
            foreach key $wanted {
                if {[llength [lmap row $keys {if {![string match $row $key]} continue; set row}]] == 0} {
                    lappend missing $key
                }
            }
        }
    }
    list [expr {"tt" in $corners && "tt_bti_10y" in $corners}] $missing
} -result {1 {}}

test grid-exclusions {an arc whose final grid misses the cell judge is left out with its share, one within it is kept} -body {
    set judges [dict create \
        A-Y-combinational [dict create share 1.05 key {A Y B=0 fall combinational} field ecsm10 slew_interval 3 load_interval 4] \
        B-Y-combinational [dict create share 0.95 key {B Y A=0 fall combinational} field delay slew_interval 1 load_interval 2]]
    aged_sense::heldout::grid_exclusions $judges
} -result {{A Y combinational ecsm10 {1.05 of the bound summed over slew interval 3 and load interval 4 with B=0} grid}}

cleanupTests
