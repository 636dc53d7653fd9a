* sg13g2_nand2_1 twin: Y = !(A&B), no parasitics
.subckt sg13g2_nand2_1 Y A B VDD VSS
Xp_a Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp_b Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xn_a Y A nand_stack VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn_b nand_stack B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
