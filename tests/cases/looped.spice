* A cell whose components form a loop: a NAND of A and Y drives an inverter back onto Y
.subckt looped A VGND VNB VPB VPWR Y
Xn_a stack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_y back Y stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_a back A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_y back Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_back Y back VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_back Y back VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
