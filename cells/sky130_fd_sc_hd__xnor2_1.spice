* sky130_fd_sc_hd__xnor2_1 mirror: Y = !(A ^ B) from a NAND and an OR-AND-INVERT stage, no parasitics
.subckt sky130_fd_sc_hd__xnor2_1 A B VGND VNB VPB VPWR Y
Xp_nand_a nand_ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_nand_b nand_ab B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_nand_b nand_ab B nand_stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_nand_a nand_stack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_a pull_up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_b Y B pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_nand Y nand_ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_a pull_down A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_b pull_down B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_nand Y nand_ab pull_down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
