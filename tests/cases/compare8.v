// 8-bit magnitude comparator that passes on the larger or the smaller operand

module compare8 (
    input  [7:0] a,
    input  [7:0] b,
    input        select,
    output       greater,
    output       equal,
    output [7:0] chosen
);
    assign greater = a > b;
    assign equal = a == b;

    // The comparison fans out to every bit of the select mux, and meets the
    // operands again there.
    assign chosen = (greater ^ select) ? a : b;
endmodule
