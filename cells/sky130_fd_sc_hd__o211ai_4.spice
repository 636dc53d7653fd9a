* sky130_fd_sc_hd__o211ai_4 mirror: Y = !((A1|A2) & B1 & C1), four fingers a device as in the kit's 32, no parasitics
.subckt sky130_fd_sc_hd__o211ai_4 A1 A2 B1 C1 VGND VNB VPB VPWR Y
Xp_a1_0 pull_up A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_a1_1 pull_up A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_a1_2 pull_up A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_a1_3 pull_up A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_a2_0 Y A2 pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_a2_1 Y A2 pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_a2_2 Y A2 pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_a2_3 Y A2 pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_b1_0 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_b1_1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_b1_2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_b1_3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_c1_0 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_c1_1 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_c1_2 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_c1_3 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_a1_0 or_node A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a1_1 or_node A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a1_2 or_node A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a1_3 or_node A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a2_0 or_node A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a2_1 or_node A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a2_2 or_node A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_a2_3 or_node A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_b1_0 stack_0 B1 or_node VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_c1_0 Y C1 stack_0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_b1_1 stack_1 B1 or_node VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_b1_2 stack_1 B1 or_node VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_c1_1 Y C1 stack_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_c1_2 Y C1 stack_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_b1_3 stack_2 B1 or_node VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_c1_3 Y C1 stack_2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
