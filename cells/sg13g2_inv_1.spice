* sg13g2_inv_1 twin: Y = !A, from sg13_lv devices with fingers as the kit writes them, no parasitics
.subckt sg13g2_inv_1 Y A VDD VSS
Xn_a Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp_a Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
