# Kit error histograms from signoff's reference CSV, with one median counted by hand

source [file join [file dirname [file normalize [info script]]] common.tcl]
set csv build/signoff/aged-sense/models/reference.tt.csv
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

test flow-medians {every class of signoff's CSV gets its histogram and median} -body {
    lassign [histograms $csv build/checks/tt/histograms] status output
    set medians [medians build/checks/tt/histograms]
    list $status [dict size $medians] [file exists build/checks/tt/histograms/combinational_unate_delay.png]
} -result {0 8 1}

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
