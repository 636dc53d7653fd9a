// The SG13G2 twins of CI's fixed sample in one chain, side inputs tied to sensitising levels
module chain_sg13g2_sample (in, out);
    input in;
    output out;
    wire n1, n2, n3;
    sg13g2_buf_2 u1 (.A(in), .X(n1));
    sg13g2_nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
    sg13g2_nor2_1 u3 (.A(n2), .B(1'b0), .Y(n3));
    sg13g2_inv_1 u4 (.A(n3), .Y(out));
endmodule
