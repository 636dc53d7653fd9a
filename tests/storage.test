# Storage in the switch-level analysis, the form finder, the sequential decks and their tables

source [file join [file dirname [file normalize [info script]]] common.tcl]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set dfxtp sky130_fd_sc_hd__dfxtp_1
set dfrtp sky130_fd_sc_hd__dfrtp_1
set dlxtp sky130_fd_sc_hd__dlxtp_1

proc record_of {file name} {
    set record [aged_sense::netlist::read_file $file $name]
    return [dict merge $record [aged_sense::switch::port_roles $record]]
}

proc analysis {file name} {
    return [aged_sense::switch::analyse [record_of $file $name]]
}

test form-dfxtp {dfxtp_1's form is found from its netlist: a flip-flop on the rising edge of CLK that stores D} -body {
    lassign [aged_sense::storage::liberty_group [dict get [analysis cells/$dfxtp.spice $dfxtp] form]] kind variables attributes
    list $kind $variables $attributes
} -result {ff {IQ IQ_N} {clocked_on CLK next_state D}}

test form-falling-clock {a netlist whose clock nets are exchanged is found as a flip-flop on the falling edge} -body {
    set result [analysis $cases/dfxtp_falling_clock.spice $dfxtp]
    list [lindex [aged_sense::storage::liberty_group [dict get $result form]] 2] [lmap arc [dict get $result arcs] {dict get $arc type}]
} -result {{clocked_on !CLK next_state D} falling_edge}

test form-dfrtp-dlxtp {dfrtp_1 clears on RESET_B low, and dlxtp_1 is a latch open while GATE is high} -body {
    lmap name [list $dfrtp $dlxtp] {
        lindex [aged_sense::storage::liberty_group [dict get [analysis cells/$name.spice $name] form]] 2
    }
} -result {{clocked_on CLK next_state D clear !RESET_B} {enable GATE data_in D}}

test never-leaves-x {a cell whose loop no input reaches is refused with the sequence searched} -body {
    failure {analysis $cases/loop_never_set.spice loop_never_set}
} -result {loop_never_set never leaves X: its storage nets stay X under every sequence of single-input changes from power-up (2 states), the longest being A=1}

# Two nets joined by a conducting device, neither reaching a rail; the one a gate reads outweighs
# a node inside a stack
proc joined {a b {large {a b}}} {
    set component [dict create nets {a b} devices [list [dict create name X1 kind nmos gate g drain a source b]]]
    aged_sense::storage::component_values $component [dict create g 1 a $a b $b VPWR 1 VGND 0] $large
}

test charge-shared {isolated nets that agree keep their value when joined, and ones that disagree become X} -body {
    list [joined 1 1] [joined 0 0] [joined 0 1] [joined 1 0] [joined 1 0 {a}] [joined 1 0 {b}]
} -result {{a 1 b 1} {a 0 b 0} {a X b X} {a X b X} {a 1 b 1} {a 0 b 0}}

test charge-maybe {a device whose gate is X may conduct, so the nets it joins keep a value only where both agree} -body {
    set component [dict create nets {a b} devices [list [dict create name X1 kind nmos gate g drain a source b]]]
    list [aged_sense::storage::component_values $component {g X a 1 b 1 VPWR 1 VGND 0} {a b}] \
        [aged_sense::storage::component_values $component {g X a 1 b 0 VPWR 1 VGND 0} {a b}]
} -result {{a 1 b 1} {a X b X}}

test arcs-dfrtp {dfrtp_1's clock arc has a state for each stored value, and its clear arc one for each level of CLK and D} -body {
    lmap arc [dict get [analysis cells/$dfrtp.spice $dfrtp] arcs] {
        list [dict get $arc pin] [dict get $arc type] [dict get $arc sense] [lmap state [dict get $arc states] {
            list [aged_sense::switch::vector_text [dict get $state side]] [dict get $state edges] [dict get $state stored]
        }]
    }
} -result {{CLK rising_edge non_unate {{D=1,RESET_B=1 {{rise rise}} 0} {D=0,RESET_B=1 {{rise fall}} 1}}} {RESET_B clear positive_unate {{CLK=1,D=1 {{fall fall}} 1} {CLK=0,D=1 {{fall fall}} 1} {CLK=1,D=0 {{fall fall}} 1} {CLK=0,D=0 {{fall fall}} 1}}}}

test arcs-dlxtp {dlxtp_1 has a D to Q arc while GATE is high and a GATE to Q arc on its rising edge} -body {
    lmap arc [dict get [analysis cells/$dlxtp.spice $dlxtp] arcs] {
        list [dict get $arc pin] [dict get $arc type] [dict get $arc sense] [llength [dict get $arc states]]
    }
} -result {{D combinational positive_unate 1} {GATE rising_edge non_unate 2}}

# A clock arc whose rise table has two states, the second slower at two entries and faster at two
proc clock_group {first second} {
    set arc [dict create pin CLK output Q type rising_edge sense non_unate states [list \
        [dict create side {D 1 R 0} sense positive_unate edges {{rise rise}}] \
        [dict create side {D 1 R 1} sense positive_unate edges {{rise rise}}]]]
    set measured [dict create axes [dict create CLK-Q-rising_edge {slews {0.01 0.5} loads {0.001 0.01}}]]
    foreach side {D=1,R=0 D=1,R=1} table [list $first $second] {
        dict set measured tables [list CLK Q $side rise rising_edge] [dict create delay $table transition $table crossings {}]
    }
    set text [aged_sense::liberty::timing_group sky130_fd_sc_hd__dfxtp_1 $arc [dict get $arc states] non_unate "" $measured 0 {rise 0.0 fall 0.0}]
    regexp {cell_rise \([^)]*\) \{\s*index_1[^;]*;\s*index_2[^;]*;\s*values \(([^;]*)\) ;} $text -> values
    return [regsub -all {\s+} [string map {"\"" " " "\\" " "} $values] " "]
}

test clock-table-slower {a clock to output table holds the slower of two unequal side states entry by entry, whichever comes first} -body {
    set first {{0.1 0.4} {0.3 0.2}}
    set second {{0.2 0.3} {0.1 0.5}}
    list [clock_group $first $second] [clock_group $second $first]
} -result {{ 0.2000000, 0.4000000 , 0.3000000, 0.5000000 } { 0.2000000, 0.4000000 , 0.3000000, 0.5000000 }}

# The one rise point of dfxtp_1 at 0.1 ns and 5 fF, once after its own lead-in, which stores 0,
# and once after a lead-in that stores 1 and ends at the same inputs
proc stored_points {} {
    global dfxtp
    set arcRecord [aged_sense::arc_record $dfxtp]
    set record [aged_sense::char::simulation_record $dfxtp $arcRecord]
    set spec [lsearch -inline -index 1 [lmap spec [aged_sense::char::table_specs [dict get $arcRecord arcs]] {list $spec [dict get $spec output_edge]}] rise]
    set point [dict merge [lindex $spec 0] [dict create slew 0.1 load 0.005 bound ramp first 1]]
    set wrong [dict replace $point path {{CLK 0 D 1} {CLK 1} {CLK 0}}]
    set results {}
    foreach {label chosen} [list own $point wrong $wrong] {
        set run [aged_sense::char::arc_run $record tt [aged_sense::build_path netlist tt $dfxtp.spice] \
            [aged_sense::build_path runs tt $dfxtp stored_$label] stored_$label [list $chosen]]
        aged_sense::deck::submit [list [lindex $run 0]]
        if {[catch {aged_sense::char::read_arc_run $run $record} message]} {
            lappend results [regsub {, in \S+deck.sp$} $message ""]
        } else {
            set read [lindex $message 0]
            lappend results [expr {[dict get $read delay] > 0.1 && [dict get $read delay] < 0.5}]
        }
    }
    return $results
}

test lead-in-wrong-stored {a lead-in that leaves the other stored value is caught by the deck's own check before any measure} -body {
    set saved $aged_sense::build
    set aged_sense::build [scratch storage-lead-in]
    try {
        define_cell $dfxtp -netlist cells/$dfxtp.spice
        discover_arcs $dfxtp -jobs 1
        aged_sense::deck::configure $jobs
        set outcome [dict get [aged_sense::deck::run_all [list stored stored_points]] stored]
    } finally {
        set aged_sense::build $saved
    }
    if {[lindex $outcome 0] ne "ok"} {
        error [lindex $outcome 1]
    }
    lindex $outcome 1
} -match glob -result {1 {arc sky130_fd_sc_hd__dfxtp_1 CLK D=1 rise is void: the lead-in CLK=0,D=1 then CLK=1, CLK=0 left the output at 1.8* V at the edge, not at the stored 0}}

cleanupTests
