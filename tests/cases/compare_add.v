// A 2-bit adder with carry in and a 2-bit compare, written here for the mapping bench
module compare_add (
    input  [1:0] a,
    input  [1:0] b,
    input        c,
    output [2:0] sum,
    output       equal,
    output       greater
);
    assign sum = a + b + c;
    assign equal = (a == b);
    assign greater = (a > b);
endmodule
