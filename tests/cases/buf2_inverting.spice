* buf_2 case written for the tests: the output stage is gated by A instead of a_bar, so X falls where it should rise
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
Xp_in a_bar A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn_in a_bar A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_out0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xp_out1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_out0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_out1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
