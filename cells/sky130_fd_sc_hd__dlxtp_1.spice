* sky130_fd_sc_hd__dlxtp_1 mirror: Q follows D while GATE is high and holds it while GATE is low, no parasitics
.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
Xp_gate_inv gate_bar GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn_gate_inv gate_bar GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_gate_buf gate_buf gate_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn_gate_buf gate_buf gate_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_d_inv d_bar D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn_d_inv d_bar D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_d_drive d_up d_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xp_d_pass latch gate_bar d_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_d_drive d_down d_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn_d_pass latch gate_buf d_down VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xp_latch_inv latch_bar latch VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_latch_inv latch_bar latch VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_keep keep_up latch_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xp_keep_gate latch gate_buf keep_up VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_keep keep_down latch_bar VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xn_keep_gate latch gate_bar keep_down VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Xp_out Q latch_bar VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn_out Q latch_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
