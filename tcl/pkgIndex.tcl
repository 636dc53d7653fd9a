package ifneeded aged_sense 0.1 [list source [file join $dir aged_sense.tcl]]
