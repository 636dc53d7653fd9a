* sg13g2_buf_2 twin: X = A in two stages, the second of two fingers, no parasitics
.subckt sg13g2_buf_2 X A VDD VSS
Xn_a a_bar A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xp_a a_bar A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Xn_out X a_bar VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
Xp_out X a_bar VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends
