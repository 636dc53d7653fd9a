* sg13g2_nor2_1 twin: Y = !(A|B), no parasitics
.subckt sg13g2_nor2_1 Y A B VDD VSS
Xn_a Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn_b Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp_a nor_stack A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp_b Y B nor_stack VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
