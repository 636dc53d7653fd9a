// One ebufn_2 stage, enabled, for the cost of OpenSTA's count of its Z capacitance
module ebufn_one_stage (in, out);
    input in;
    output out;
    sky130_fd_sc_hd__ebufn_2 u1 (.A(in), .TE_B(1'b0), .Z(out));
endmodule
