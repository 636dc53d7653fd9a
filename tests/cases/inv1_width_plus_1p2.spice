* inv_1 case written for the tests: Xn is 1.2% wider than the kit's device
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6578 l=0.15
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
