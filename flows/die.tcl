# The assumed die of the die-temperature loop
#
# The kit gives no die, so these are assumptions, and every aged library says so. The population
# is tests/cases/compare_add.v as checks/mapping.tcl maps it with the fresh library, each of its
# cells scaled by 50000 (about a million cells), so that the die's power of about 1 W lifts it
# about 40 K above the ambient through 40 K/W.

set die [dict create design tests/cases/compare_add.v scale 50000 ambient 45 rthermal 40 toggles {* 5e7}]

# The population of the die from the mapping with the fresh library of a kit, cell to count;
# checks/mapping.tcl must be loaded

proc die_population {die fresh} {
    set mapped [aged_sense::mapping::map [dict get $die design] [aged_sense::mapping::library_path $fresh] {} \
        [aged_sense::build_path checks thermal mapping $fresh]]
    set population [dict create]
    foreach entry [aged_sense::verilog::instances [aged_sense::read_text $mapped "mapped netlist"]] {
        dict incr population [lindex $entry 1] [dict get $die scale]
    }
    return $population
}
