# Nets with several receivers and a three-state bus for the path bench, timed from the input port
# through the driver into the net. Each row names the cell whose pin capacitance it judges, its
# driver (cell, input, levels of the other inputs) and its receivers (cell, pin on the net, levels
# of the other inputs, count, and the cell that loads each receiver's output, or none).

fanout_4_inv_1 {
    judges sky130_fd_sc_hd__inv_1
    driver {sky130_fd_sc_hd__inv_1 A {}}
    receivers {{sky130_fd_sc_hd__inv_1 A {} 4 sky130_fd_sc_hd__inv_1}}
}

fanout_30_inv_1 {
    judges sky130_fd_sc_hd__inv_1
    driver {sky130_fd_sc_hd__inv_1 A {}}
    receivers {{sky130_fd_sc_hd__inv_1 A {} 30 sky130_fd_sc_hd__inv_1}}
}

fanout_30_nand2_1 {
    judges sky130_fd_sc_hd__nand2_1
    driver {sky130_fd_sc_hd__inv_1 A {}}
    receivers {{sky130_fd_sc_hd__nand2_1 A {B 1} 30 sky130_fd_sc_hd__inv_1}}
}

fanout_8_o211ai_4 {
    judges sky130_fd_sc_hd__o211ai_4
    driver {sky130_fd_sc_hd__inv_1 A {}}
    receivers {{sky130_fd_sc_hd__o211ai_4 C1 {A1 1 A2 0 B1 1} 8 sky130_fd_sc_hd__inv_1}}
}

fanout_40_dfxtp_1 {
    judges sky130_fd_sc_hd__dfxtp_1
    driver {sky130_fd_sc_hd__inv_1 A {}}
    receivers {{sky130_fd_sc_hd__dfxtp_1 D {CLK 0} 40 {}}}
}

fanout_80_buf_2 {
    judges sky130_fd_sc_hd__inv_1
    driver {sky130_fd_sc_hd__buf_2 A {}}
    receivers {{sky130_fd_sc_hd__inv_1 A {} 80 sky130_fd_sc_hd__inv_1}}
}

bus_3_a_low {
    judges sky130_fd_sc_hd__ebufn_2
    driver {sky130_fd_sc_hd__ebufn_2 A {TE_B 0}}
    receivers {{sky130_fd_sc_hd__ebufn_2 Z {TE_B 1 A 0} 3 {}} {sky130_fd_sc_hd__inv_1 A {} 1 {}}}
}

bus_3_a_high {
    judges sky130_fd_sc_hd__ebufn_2
    driver {sky130_fd_sc_hd__ebufn_2 A {TE_B 0}}
    receivers {{sky130_fd_sc_hd__ebufn_2 Z {TE_B 1 A 1} 3 {}} {sky130_fd_sc_hd__inv_1 A {} 1 {}}}
}

bus_7_a_low {
    judges sky130_fd_sc_hd__ebufn_2
    driver {sky130_fd_sc_hd__ebufn_2 A {TE_B 0}}
    receivers {{sky130_fd_sc_hd__ebufn_2 Z {TE_B 1 A 0} 7 {}} {sky130_fd_sc_hd__inv_1 A {} 1 {}}}
}

bus_7_a_high {
    judges sky130_fd_sc_hd__ebufn_2
    driver {sky130_fd_sc_hd__ebufn_2 A {TE_B 0}}
    receivers {{sky130_fd_sc_hd__ebufn_2 Z {TE_B 1 A 1} 7 {}} {sky130_fd_sc_hd__inv_1 A {} 1 {}}}
}

bus_15_a_low {
    judges sky130_fd_sc_hd__ebufn_2
    driver {sky130_fd_sc_hd__ebufn_2 A {TE_B 0}}
    receivers {{sky130_fd_sc_hd__ebufn_2 Z {TE_B 1 A 0} 15 {}} {sky130_fd_sc_hd__inv_1 A {} 1 {}}}
}

bus_15_a_high {
    judges sky130_fd_sc_hd__ebufn_2
    driver {sky130_fd_sc_hd__ebufn_2 A {TE_B 0}}
    receivers {{sky130_fd_sc_hd__ebufn_2 Z {TE_B 1 A 1} 15 {}} {sky130_fd_sc_hd__inv_1 A {} 1 {}}}
}
