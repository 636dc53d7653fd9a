# aged-sense: transistor-level characterisation of fresh and NBTI-aged cells

namespace eval ::aged_sense {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {kit netlist lvs models switch storage table deck measure power grid char stress thermal liberty commands} {
    source [file join $::aged_sense::home $part.tcl]
}

namespace import ::aged_sense::*
package provide aged_sense 0.1
