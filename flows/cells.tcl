# The cell set of the libraries
set cells {
    sky130_fd_sc_hd__inv_8
    sky130_fd_sc_hd__a21oi_1
}
