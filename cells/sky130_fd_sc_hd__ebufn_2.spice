* sky130_fd_sc_hd__ebufn_2 mirror: Z = A while TE_B is low, high impedance otherwise, no parasitics
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
Xp_a_inv a_bar A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn_a_inv a_bar A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_te_inv enable TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn_te_inv enable TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_te0 pull_up TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
Xp_te1 pull_up TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
Xp_drive0 Z a_bar pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_drive1 Z a_bar pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_enable0 pull_down enable VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_enable1 pull_down enable VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_drive0 Z a_bar pull_down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_drive1 Z a_bar pull_down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
