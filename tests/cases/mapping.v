// A small combinational design of our own for checks/mapping
module mapping (
    input  a,
    input  b,
    input  c,
    input  d,
    input  s,
    output y,
    output z,
    output w
);
    assign y = s ? (a ^ b) : ~((c & d) | a);
    assign z = ~((a | b) & c & d);
    assign w = ~(y ^ z) & ~s;
endmodule
