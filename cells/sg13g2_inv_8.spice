* sg13g2_inv_8 twin: Y = !A, eight fingers a device, no parasitics
.subckt sg13g2_inv_8 Y A VDD VSS
Xn_a Y A VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
Xp_a Y A VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
.ends
