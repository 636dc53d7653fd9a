* sky130_fd_sc_hd__nor2_1 mirror: Y = !(A|B), no parasitics
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
Xp_a pull_up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_b Y B pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_a Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_b Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
