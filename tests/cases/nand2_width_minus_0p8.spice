* nand2_1 case written for the tests: Xn_a is 0.8% narrower than the kit's device
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
Xn_b pull_down B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a Y A pull_down VNB sky130_fd_pr__nfet_01v8 w=0.6448 l=0.15
Xp_a Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_b Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
