* sg13g2_ebufn_2 twin: Z = A while TE_B is low, high impedance otherwise, no parasitics
.subckt sg13g2_ebufn_2 Z A TE_B VDD VSS
Xp_a_inv a_bar A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Xn_a_inv a_bar A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xp_te_inv enable TE_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Xn_te_inv enable TE_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xp_te pull_up TE_B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
Xp_drive Z a_bar pull_up VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
Xn_enable pull_down enable VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
Xn_drive Z a_bar pull_down VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
.ends
