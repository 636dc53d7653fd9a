* sky130_fd_sc_hd__einvp_1 written for the tests with the kit's device sizes: Z = !A while TE is high, an enable active high
.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
Xp_te te_b TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_te te_b TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_enable pull_up te_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_a Z A pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_enable pull_down TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a Z A pull_down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
