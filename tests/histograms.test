# Kit error histograms from signoff's reference CSV, with one median counted by hand

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root checks disable_kit.tcl]
set csv build/signoff/aged-sense/models/reference.tt.csv
set disable build/checks/tt/histograms/disable.csv
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

proc histograms {source folder} {
    global python
    set status [catch {exec $python scripts/histograms.py $source $folder 2>@1} output]
    return [list $status $output]
}

proc medians {folder} {
    set result [dict create]
    foreach line [lrange [split [string trim [read_text [file join $folder medians.csv]]] \n] 1 end] {
        lassign [split $line ,] class figure entries median
        dict set result "$class $figure" [list $entries $median]
    }
    return $result
}

proc histograms_of {sources folder} {
    global python
    set status [catch {exec $python scripts/histograms.py {*}$sources $folder 2>@1} output]
    return [list $status $output]
}

test flow-medians {every class of signoff's CSV and of our disable rows gets its histogram and median} -body {
    aged_sense::disablekit::write $disable $flowCells
    lassign [histograms_of [list $csv $disable] build/checks/tt/histograms] status output
    set medians [medians build/checks/tt/histograms]
    list $status [dict size $medians] [file exists build/checks/tt/histograms/combinational_unate_delay.png] \
        [dict get $medians "disable delay"] [file exists build/checks/tt/histograms/disable_delay.png] \
        [expr {[lindex [dict get $medians "clock to output delay"] 0] > 0}] [expr {[lindex [dict get $medians "clear or preset delay"] 0] > 0}]
} -result {0 12 1 {98 *} 1 1 1} -match glob

# The kit's 1 to Z delay at its third slew and second load, read here from the kit's text, and ours
# from the measured table at the same grid point
test disable-row-hand {one disable row holds the kit's value and ours at its grid point} -body {
    set rows [aged_sense::disablekit::rows sky130_fd_sc_hd__ebufn_2]
    set row [lsearch -inline -index 4 [lsearch -all -inline -index 3 $rows cell_fall] {2 1}]
    set text [read_text [aged_sense::kit::path liberty]]
    set cell [string range $text [string first {cell ("sky130_fd_sc_hd__ebufn_2")} $text] end]
    set at [string first {timing_type : "three_state_disable"} $cell]
    set timing [string range $cell [string last "timing ()" $cell $at] $at]
    set open [string first "values(" $timing [string first "cell_fall (" $timing]]
    set values [string range $timing $open+7 [string first ");" $timing $open]-1]
    set kit [expr {[lindex [split [string trim [lindex [regexp -all -inline {"[^"]*"} $values] 2] \"] ,] 1] * 1000}]
    set measured [aged_sense::read_dict build/meas/tt/sky130_fd_sc_hd__ebufn_2.tcl measured]
    lassign [aged_sense::grid::kit_axes sky130_fd_sc_hd__ebufn_2] slews loads
    set key {TE_B Z A=1 fall three_state_disable}
    lassign [aged_sense::char::table_axes $measured $key] ourSlews ourLoads
    set own [expr {[lindex [dict get $measured tables $key delay] [lsearch -real $ourSlews [lindex $slews 2]] [lsearch -real $ourLoads [lindex $loads 1]]] * 1000}]
    list [expr {abs([lindex $row 6] - $kit) < 1e-3}] [expr {abs([lindex $row 5] - $own) < 1e-3}] [lrange $row 0 3]
} -result {1 1 {sky130_fd_sc_hd__ebufn_2 TE_B-Z three_state_disable cell_fall}}

test disable-missing-measurements {disable rows of a cell without measurements fail} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch histograms-empty]
    file mkdir [file join $aged_sense::build cells]
    file copy [file join $saved cells sky130_fd_sc_hd__ebufn_2.tcl] [file join $aged_sense::build cells]
    set result [failure {aged_sense::disablekit::rows sky130_fd_sc_hd__ebufn_2}]
    set aged_sense::build $saved
    set result
} -match glob -result {measurements of sky130_fd_sc_hd__ebufn_2 at corner tt not found: *}

test disable-six-digits {a kit point printed to six digits less the pin's capacitance finds our point, and one 0.1 fF away does not} -body {
    set axis {0.001 0.0468 0.1296}
    list [aged_sense::disablekit::grid_index $axis [aged_sense::disablekit::outside hand 0.134099 0.0044993] hand] \
        [aged_sense::disablekit::grid_index $axis [aged_sense::disablekit::outside hand 0.0468 0] hand] \
        [failure {aged_sense::disablekit::grid_index $axis [aged_sense::disablekit::outside hand 0.134199 0.0044993] hand}]
} -result {2 1 {hand: kit index point 0.1297 is not on the measured axis}}

# The non-unate delay median counted again here: rows whose arc has a when and no group without
test hand-count {the non-unate delay median equals a count made here from the CSV} -body {
    set rows [lrange [split [string trim [read_text $csv]] \n] 1 end]
    set unate {}
    foreach row $rows {
        lassign [split $row ,] cell arc
        if {[string first @ $arc] < 0} {
            lappend unate $cell/$arc
        }
    }
    set errors {}
    foreach row $rows {
        lassign [split $row ,] cell arc type table index own kit
        set base [lindex [split $arc @] 0]
        if {$type eq "combinational" && $table in {cell_rise cell_fall} && "$cell/$base" ni $unate} {
            lappend errors [expr {100.0 * abs($own - $kit) / abs($kit)}]
        }
    }
    set errors [lsort -real $errors]
    set count [llength $errors]
    set middle [expr {$count / 2}]
    set hand [expr {$count % 2 ? [lindex $errors $middle] : ([lindex $errors $middle-1] + [lindex $errors $middle]) / 2.0}]
    lassign [dict get [medians build/checks/tt/histograms] "non-unate delay"] entries median
    list [expr {$entries == $count}] [expr {abs($median - $hand) < 1e-3}]
} -result {1 1}

test small-case {a hand-made CSV gives the medians worked out for it} -body {
    set folder [scratch histograms-small]
    lassign [histograms $cases/reference_small.csv $folder] status output
    set medians [medians $folder]
    list $status [dict get $medians "combinational unate delay"] [dict get $medians "non-unate delay"] [dict get $medians "enable slew"]
} -result {0 {3 10.0000} {2 15.0000} {1 50.0000}}

test garbled-csv {a CSV with a value that is no number fails} -body {
    lassign [histograms $cases/reference_garbled.csv [scratch histograms-garbled]] status output
    list $status $output
} -match glob -result {1 {*line 3: own_ps or kit_ps is not a number*}}

test missing-csv {a missing CSV fails} -body {
    lindex [histograms $cases/nothing_here.csv [scratch histograms-missing]] 0
} -result 1

cleanupTests
