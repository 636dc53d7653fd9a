* A subcircuit that is never closed
.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
Xn0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
