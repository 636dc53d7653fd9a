* sky130_fd_sc_hd__buf_2 mirror: X = A through an inverter and a two-finger output inverter, no parasitics
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
Xp_in a_bar A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn_in a_bar A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_out0 X a_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_out1 X a_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_out0 X a_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_out1 X a_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
