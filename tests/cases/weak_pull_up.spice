* A buffer whose output is pulled up by an NMOS: switch-level analysis predicts a full high level,
* but the device stops a threshold below the supply, so the rising output never reaches 90%.
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
Xp_inv a_bar A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_inv a_bar A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_up X A VPWR VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_down X a_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
