* sg13g2_a21oi_1 twin: Y = !((A1&A2) | B1), no parasitics
.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
Xn_b1 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn_a1 Y A1 and_stack VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn_a2 and_stack A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp_a1 pull_up A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp_a2 pull_up A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp_b1 Y B1 pull_up VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
