# Mapping bench: Yosys maps a small design with a library, and OpenSTA times the result
#
#   tclsh checks/mapping.tcl LIBRARY ?DESIGN?

proc mapping_run {library design folder} {
    if {![file readable $library]} {
        error "library not found: $library"
    }
    if {![file readable $design]} {
        error "design not found: $design"
    }
    file mkdir $folder
    set top [file rootname [file tail $design]]
    set mapped [file join $folder $top.mapped.v]
    set library [file normalize $library]

    # abc hangs where TERM is unset or dumb and TMPDIR is long, so both are set for the run
    set script [list "read_verilog [file normalize $design]" "synth -top $top" \
        "abc -liberty $library" "opt_clean" "stat -liberty $library" "write_verilog -noattr $mapped"]
    set status [catch {exec env TERM=xterm TMPDIR=/tmp yosys -q -p [join $script "; "] -l [file join $folder yosys.log] 2>@1} output]
    if {$status} {
        error "yosys failed on $library: $output"
    }
    set channel [open $mapped r]
    set netlist [read $channel]
    close $channel
    set cells [regexp -all -inline -line {^[ \t]*([A-Za-z_][A-Za-z0-9_$]*)[ \t]+[^ \t(]+[ \t]*\($} $netlist]
    set names {}
    foreach {whole name} $cells {
        if {$name ne "module"} {
            lappend names $name
        }
    }
    set channel [open $library r]
    set known [lmap {whole name} [regexp -all -inline {cell \("([^"]+)"\)} [read $channel]] {set name}]
    close $channel
    set unmapped [lmap name $names {expr {$name in $known ? [continue] : $name}}]
    if {[llength $names] == 0} {
        error "the mapped netlist of $design holds no cell"
    }
    if {[llength $unmapped] > 0} {
        error "cells left unmapped with $library: [lsort -unique $unmapped]"
    }

    set sta [file join $folder sta.tcl]
    set channel [open $sta w]
    puts $channel [join [list "read_liberty $library" "read_verilog $mapped" "link_design $top" \
        "create_clock -name virtual -period 10" \
        "set_input_delay 0 -clock virtual \[all_inputs\]" "set_output_delay 0 -clock virtual \[all_outputs\]" \
        "set_input_transition 0.1 \[all_inputs\]" "set_load 0.01 \[all_outputs\]" \
        "report_checks -path_delay max -digits 4"] \n]
    close $channel
    set status [catch {exec sta -no_splash -no_init -exit $sta 2>@1} report]
    set channel [open [file join $folder sta.log] w]
    puts $channel $report
    close $channel
    if {$status || [regexp -line {^(Error|Warning)} $report]} {
        error "OpenSTA did not time the mapped design cleanly: $report"
    }
    if {![regexp {(-?[0-9.]+)\s+data arrival time} $report -> arrival] || $arrival <= 0} {
        error "OpenSTA reported no worst path: $report"
    }
    return [dict create cells [llength $names] kinds [lsort -unique $names] arrival $arrival]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh checks/mapping.tcl LIBRARY ?DESIGN?"
        exit 2
    }
    set library [lindex $argv 0]
    set design [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tests/cases/mapping.v"}]
    set folder [file join build checks mapping [file rootname [file tail $library]]]
    if {[catch {mapping_run $library $design $folder} result]} {
        puts "mapping failed: $result"
        exit 1
    }
    puts "mapped [file tail $design] with [dict get $result cells] cells of [join [dict get $result kinds] " "]; worst path arrives at [dict get $result arrival] ns"
}
