# The cell sets of the libraries, by kit
set cell_sets {
    sky130hd {
        sky130_fd_sc_hd__inv_8
        sky130_fd_sc_hd__a21oi_1
        sky130_fd_sc_hd__mux2i_1
        sky130_fd_sc_hd__xnor2_1
        sky130_fd_sc_hd__ebufn_2
        sky130_fd_sc_hd__o211ai_4
        sky130_fd_sc_hd__nand2_1
        sky130_fd_sc_hd__nor2_1
        sky130_fd_sc_hd__buf_2
        sky130_fd_sc_hd__inv_1
        sky130_fd_sc_hd__dfrtp_1
        sky130_fd_sc_hd__dfxtp_1
        sky130_fd_sc_hd__dlxtp_1
    }
    ihp-sg13g2 {
        sg13g2_inv_8
        sg13g2_a21oi_1
        sg13g2_mux2i_1
        sg13g2_xnor2_1
        sg13g2_ebufn_2
        sg13g2_o211ai_4
        sg13g2_nand2_1
        sg13g2_nor2_1
        sg13g2_buf_2
        sg13g2_inv_1
    }
}

# The storage cells: CI builds dfrtp_1 alone at tt, and make signoff-all adds the others there
# (flows/storage.tcl); no aged corner holds one until the stress over stored values is built
set storage_cells {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1}
set signoff_storage {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1}

# CI's sky130 cells, and the twins
set cells [lmap cell [dict get $cell_sets sky130hd] {if {$cell in $signoff_storage} continue; set cell}]
set twins [dict get $cell_sets ihp-sg13g2]

# The cells of a list that hold no state
proc stateless {names} {
    return [lmap name $names {if {$name in $::storage_cells} continue; set name}]
}

# CI's fixed sample of the twins: what the chain and the mapped designs need, since ABC maps with a
# NAND, an inverter and a buffer and fails with status B when the library lacks the buffer;
# signoff/aged-sense-sg13g2-sample.toml and chain_sg13g2_sample.v hold the same
set twin_sample {sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_inv_1 sg13g2_buf_2}

# The cell set of a corner's kit
proc corner_cells {corner} {
    return [dict get $::cell_sets [aged_sense::kit::of_corner $corner]]
}

# The cells of a corner's kit that the build has characterised there
proc built_cells {corner} {
    return [lmap cell [corner_cells $corner] {
        if {![file exists [aged_sense::build_path meas $corner $cell.tcl]]} continue
        set cell
    }]
}
