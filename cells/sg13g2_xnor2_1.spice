* sg13g2_xnor2_1 twin: Y = !(A ^ B) from a NAND and an OR-AND-INVERT stage, no parasitics
.subckt sg13g2_xnor2_1 Y A B VDD VSS
Xp_nand_a nand_ab A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xp_nand_b nand_ab B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn_nand_b nand_ab B nand_stack VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xn_nand_a nand_stack A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xp_a pull_up A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp_b Y B pull_up VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xp_nand Y nand_ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Xn_a pull_down A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn_b pull_down B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn_nand Y nand_ab pull_down VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
