* dfxtp_1 with Xn_out 0.992% narrower than the kit's device, which netgen lists and the mirror accepts
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Xp_clock_inv clock_bar CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn_clock_inv clock_bar CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_clock_buf clock_buf clock_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn_clock_buf clock_buf clock_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_d_inv d_bar D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_d_inv d_bar D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_master_pass master_bar clock_buf d_bar VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_master_pass master_bar clock_bar d_bar VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xp_master_inv master master_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
Xn_master_inv master master_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xp_master_keep master_keep_up master VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xp_master_keep_clock master_bar clock_bar master_keep_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_master_keep master_keep_down master VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn_master_keep_clock master_bar clock_buf master_keep_down VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xp_slave_pass slave clock_bar master VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_slave_pass slave clock_buf master VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xp_slave_inv slave_bar slave VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_slave_inv slave_bar slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_slave_keep slave_keep_up slave_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xp_slave_keep_clock slave clock_buf slave_keep_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_slave_keep slave_keep_down slave_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn_slave_keep_clock slave clock_bar slave_keep_down VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xp_out Q slave_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_out Q slave_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.64355 l=0.15
.ends
