* sky130_fd_sc_hd__mux2i_1 mirror: Y = !(S ? A1 : A0), no parasitics
.subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
Xp_s_inv s_bar S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_s_inv s_bar S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_s pull_up_a0 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_a0 Y A0 pull_up_a0 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_s_bar pull_up_a1 s_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_a1 Y A1 pull_up_a1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_s pull_down_a1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a1 Y A1 pull_down_a1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_s_bar pull_down_a0 s_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a0 Y A0 pull_down_a0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
