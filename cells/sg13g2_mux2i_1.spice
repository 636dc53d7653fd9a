* sg13g2_mux2i_1, our own twin: Y = !(S ? A1 : A0), the inverting core of sg13g2_mux2_1 without its
* output inverter, no parasitics
.subckt sg13g2_mux2i_1 Y A0 A1 S VDD VSS
Xp_s_inv s_bar S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn_s_inv s_bar S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
Xp_s pull_up_a0 S VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Xp_a0 Y A0 pull_up_a0 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Xp_s_bar pull_up_a1 s_bar VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Xp_a1 Y A1 pull_up_a1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Xn_s_bar pull_down_a0 s_bar VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn_a0 Y A0 pull_down_a0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn_s pull_down_a1 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xn_a1 Y A1 pull_down_a1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
