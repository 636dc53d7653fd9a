# The assumed die of the die-temperature loop
#
# The kit gives no die, so these are assumptions, and every aged library says so. The population
# is tests/cases/compare_add.v as checks/mapping.tcl maps it with the fresh library of a kit, each
# of its cells scaled so that the die draws about 1 W, which lifts it about 40 K above the ambient
# through 40 K/W: 50000 copies of the sky130 cells, and 16000 of the SG13G2 twins, whose middle
# index loads are about twenty times sky130's. At 50000 copies the twins' die would draw 3.1 W
# and have no temperature below the models' 150 C.

set die [dict create design tests/cases/compare_add.v scale {tt 50000 sg13g2_typ 16000} ambient 45 rthermal 40 toggles {* 5e7}]

# The population of the die from the mapping with the fresh library of a kit, cell to count;
# checks/mapping.tcl must be loaded

proc die_population {die fresh} {
    set mapped [aged_sense::mapping::map [dict get $die design] [aged_sense::mapping::library_path $fresh] {} \
        [aged_sense::build_path checks thermal mapping $fresh]]
    set population [dict create]
    foreach entry [aged_sense::verilog::instances [aged_sense::read_text $mapped "mapped netlist"]] {
        dict incr population [lindex $entry 1] [dict get $die scale $fresh]
    }
    return $population
}
