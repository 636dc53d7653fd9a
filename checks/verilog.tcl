# Structural Verilog of the benches: the ports, instances and assigns of one module, and its writer

if {![namespace exists ::aged_sense]} {
    lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
    package require aged_sense
}

namespace eval ::aged_sense::verilog {}

# Ports of one direction, vectors written out bit by bit

proc ::aged_sense::verilog::ports {text direction} {
    set names {}
    foreach {whole msb lsb list} [regexp -all -inline "\\m$direction\\s+(?:\\\[(\\d+):(\\d+)\\\]\\s*)?(\[^;\]+);" $text] {
        foreach name [split $list ,] {
            set name [string trim $name]
            if {$name eq ""} {
                continue
            }
            if {$msb eq ""} {
                lappend names $name
                continue
            }
            set step [expr {$msb >= $lsb ? -1 : 1}]
            for {set bit $msb} {1} {incr bit $step} {
                lappend names "$name\[$bit\]"
                if {$bit == $lsb} {
                    break
                }
            }
        }
    }
    return $names
}

proc ::aged_sense::verilog::constant {net} {
    return [expr {$net in {1'b0 1'b1}}]
}

# A structural netlist: top, inputs, outputs and instances, with assigned nets joined

proc ::aged_sense::verilog::read_design {file} {
    set text [::aged_sense::read_text $file "netlist"]
    if {![regexp {\mmodule\s+([A-Za-z_][A-Za-z0-9_]*)} $text -> top]} {
        error "$file holds no module"
    }
    set inputs [ports $text input]
    set outputs [ports $text output]
    set instances [::aged_sense::verilog::instances $text]
    if {[llength $inputs] == 0 || [llength $outputs] == 0 || [llength $instances] == 0} {
        error "$file: module $top needs inputs, outputs and instances"
    }

    # An assign joins its two nets; the port keeps its name
    set joins [dict create]
    foreach {whole left right} [regexp -all -inline {\massign\s+([^=;]+?)\s*=\s*([^;]+?)\s*;} $text] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?$} $right] || [constant $left]} {
            error "$file: cannot time through 'assign $left = $right'"
        }
        dict set joins $right $left
    }
    set instances [lmap entry $instances {
        lassign $entry instance cell pins
        list $instance $cell [dict map {pin net} $pins {expr {[dict exists $joins $net] ? [dict get $joins $net] : $net}}]
    }]
    return [dict create top $top inputs $inputs outputs $outputs instances $instances]
}

proc ::aged_sense::verilog::write_design {design file comment} {
    set nets {}
    foreach entry [dict get $design instances] {
        foreach net [dict values [lindex $entry 2]] {
            if {![constant $net] && $net ni [dict get $design inputs] && $net ni [dict get $design outputs]} {
                lappend nets $net
            }
        }
    }
    set lines [list "// $comment" "module [dict get $design top] ([join [concat [dict get $design inputs] [dict get $design outputs]] ", "]);"]
    lappend lines "    input [join [dict get $design inputs] ", "];" "    output [join [dict get $design outputs] ", "];"
    if {[llength $nets] > 0} {
        lappend lines "    wire [join [lsort -unique $nets] ", "];"
    }
    foreach entry [dict get $design instances] {
        lassign $entry instance cell pins
        set connections [lmap {pin net} $pins {format ".%s(%s)" $pin $net}]
        lappend lines "    $cell $instance ([join $connections ", "]);"
    }
    lappend lines endmodule
    ::aged_sense::write_file $file [join $lines \n]\n
    return $file
}

# Instances of a mapped netlist, each {instance cell {PIN NET ...}}

proc ::aged_sense::verilog::instances {netlist} {
    set found {}
    foreach {whole cell instance connections} [regexp -all -inline {\n\s*([A-Za-z_][A-Za-z0-9_$]*)\s+([^\s(]+)\s*\(((?:\s*\.[A-Za-z_][A-Za-z0-9_]*\([^)]*\)\s*,?)+)\s*\);} $netlist] {
        if {$cell eq "module"} {
            continue
        }
        set pins {}
        foreach {match pin net} [regexp -all -inline {\.([A-Za-z_][A-Za-z0-9_]*)\(([^)]*)\)} $connections] {
            lappend pins $pin [string trim $net]
        }
        lappend found [list $instance $cell $pins]
    }
    return $found
}
