* sky130_fd_sc_hd__a21oi_1 mirror: Y = !((A1&A2) | B1), no parasitics
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
Xn_a2 pull_down A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a1 Y A1 pull_down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_b1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_a1 pull_up A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_a2 pull_up A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_b1 Y B1 pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
