# The cell set of the libraries
set cells {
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
}
