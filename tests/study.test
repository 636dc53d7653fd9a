# Study of the delay change: medians and the largest change

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root flows study.tcl]

test median-odd-even {the median of an odd and an even count, from unsorted values} -body {
    list [aged_sense::study::median {3.0 -1.0 2.0}] [aged_sense::study::median {4.0 1.0 -2.0 3.0}]
} -result {2.0 2.0}

test median-empty {a median of nothing fails} -body {
    failure {aged_sense::study::median {}}
} -result {no values to take a median of}

# A falling delay of -5 ps outweighs a rise of +4 ps
test largest-both-orders {the change of largest magnitude is picked from unequal values in either order, negative ones included} -body {
    set entries {{4.0 2.0 inv {A Y} {0.1 0.01}} {-5.0 -1.0 nand {B Y} {0.2 0.02}} {1.0 0.5 nor {A Y} {0.3 0.03}}}
    lmap list [list $entries [lreverse $entries]] {
        set summary [aged_sense::study::summary $list]
        list [dict get $summary worst_ps] [dict get $summary worst_at] [dict get $summary median_ps] [dict get $summary median_percent]
    }
} -result {{-5.0 {nand {B Y} {0.2 0.02}} 1.0 0.5} {-5.0 {nand {B Y} {0.2 0.02}} 1.0 0.5}}

cleanupTests
