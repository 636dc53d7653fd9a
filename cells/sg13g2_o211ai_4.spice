* sg13g2_o211ai_4, our own twin: Y = !((A1|A2) & B1 & C1), sg13g2_o21ai_1 at four fingers a device
* with C1 added at B1's sizes, the pull-down stacked Y, C1, B1, then A1 beside A2, every drain on
* the output side, no parasitics
.subckt sg13g2_o211ai_4 Y A1 A2 B1 C1 VDD VSS
Xp_a1 pull_up A1 VDD VDD sg13_lv_pmos w=4.48u l=0.15u ng=4
Xp_a2 Y A2 pull_up VDD sg13_lv_pmos w=4.48u l=0.15u ng=4
Xp_b1 Y B1 VDD VDD sg13_lv_pmos w=4.48u l=0.15u ng=4
Xp_c1 Y C1 VDD VDD sg13_lv_pmos w=4.48u l=0.15u ng=4
Xn_c1 Y C1 c1_stack VSS sg13_lv_nmos w=2.96u l=0.15u ng=4
Xn_b1 c1_stack B1 or_node VSS sg13_lv_nmos w=2.96u l=0.15u ng=4
Xn_a1 or_node A1 VSS VSS sg13_lv_nmos w=2.96u l=0.15u ng=4
Xn_a2 or_node A2 VSS VSS sg13_lv_nmos w=2.96u l=0.15u ng=4
.ends
