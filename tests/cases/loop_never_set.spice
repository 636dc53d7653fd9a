* two inverters in a loop that no input reaches, and an inverter on A that drives nothing of it
.subckt loop_never_set A VGND VNB VPB VPWR Q
Xp_a a_bar A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_a a_bar A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_left right left VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_left right left VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_right left right VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_right left right VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_out Q right VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_out Q right VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
