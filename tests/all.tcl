# Test suite runner: every tests/*.test file, with listed misses from signoff/pending

package require tcltest 2.5
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Test cases that fail and are kept as listed misses: rows "miss:FILE:TEST reason" in signoff/pending
set listed {}
set pending [open signoff/pending r]
foreach line [split [read $pending] \n] {
    if {[regexp {^miss:([^:\s]+\.test):(\S+)\s} $line -> file test]} {
        lappend listed $file:$test
    }
}
close $pending

set passed 0
set failed 0
set missed 0
set problems {}
set failures {}
# The files named on the command line, or every test file
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $root tests $name}]
} else {
    set files [lsort [glob -directory [file join $root tests] *.test]]
}
foreach file $files {
    set name [file tail $file]
    set log [file join $root build tests [file rootname $name].out]
    file mkdir [file dirname $log]
    if {![file readable $file]} {
        incr failed
        lappend problems "$name: no such test file"
        continue
    }
    set status [catch {exec [info nameofexecutable] $file >$log 2>@1} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    puts -nonewline $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr failed
        lappend problems "$name: no tcltest summary (the file did not run to its end)"
        continue
    }
    if {$skip > 0} {
        incr failed
        lappend problems "$name: $skip tests skipped; nothing may be skipped"
    }
    incr passed $pass
    foreach {line test} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        lappend failures $name:$test
        if {"$name:$test" in $listed} {
            incr missed
            puts "listed miss: $name:$test"
        } else {
            incr failed
            lappend problems "$name: $test failed"
        }
    }
    if {$status && $fail == 0} {
        incr failed
        lappend problems "$name: exited with an error: $message"
    }
}
foreach entry $listed {
    if {[file join $root tests [lindex [split $entry :] 0]] ni $files} {
        continue
    }
    if {$entry ni $failures} {
        incr failed
        lappend problems "listed miss $entry passes or is gone: drop its row from signoff/pending"
    }
}
foreach problem $problems {
    puts "problem: $problem"
}
puts "listed misses: $missed"
set summary "$passed passed, $failed failed"
set channel [open [file join $root build tests summary.txt] w]
puts $channel $summary
close $channel
puts $summary
exit [expr {$failed > 0}]
