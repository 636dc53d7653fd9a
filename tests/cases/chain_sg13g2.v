// Every SG13G2 twin kind in one chain, side inputs tied to sensitising levels
module chain_sg13g2 (in, out);
    input in;
    output out;
    wire n1, n2, n3, n4, n5, n6, n7, n8, n9;
    sg13g2_buf_2 u1 (.A(in), .X(n1));
    sg13g2_nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
    sg13g2_nor2_1 u3 (.A(n2), .B(1'b0), .Y(n3));
    sg13g2_a21oi_1 u4 (.A1(n3), .A2(1'b1), .B1(1'b0), .Y(n4));
    sg13g2_xnor2_1 u5 (.A(n4), .B(1'b0), .Y(n5));
    sg13g2_mux2i_1 u6 (.A0(n5), .A1(1'b0), .S(1'b0), .Y(n6));
    sg13g2_o211ai_4 u7 (.A1(n6), .A2(1'b0), .B1(1'b1), .C1(1'b1), .Y(n7));
    sg13g2_ebufn_2 u8 (.A(n7), .TE_B(1'b0), .Z(n8));
    sg13g2_inv_8 u9 (.A(n8), .Y(n9));
    sg13g2_inv_1 u10 (.A(n9), .Y(out));
endmodule
