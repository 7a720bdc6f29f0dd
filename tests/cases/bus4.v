// 4-bit bus with two three-state sources for the Yosys mapping check

module bus4 (
    input  [3:0] a,
    input  [3:0] b,
    input  [1:0] select,
    input        request,
    output [3:0] edges,
    output       parity,
    output       driven
);
    // Sources
    wire [3:0] mixed = a ^ {b[2:0], b[3]};
    wire [3:0] masked = ~(a & b) ^ {a[0], a[3:1]};

    // At most one source drives, and the bus floats while neither does.
    wire drive_mixed = request & select[0] & ~select[1];
    wire drive_masked = request & select[1] & ~select[0];

    tri [3:0] bus;
    assign bus = drive_mixed ? mixed : 4'bz;
    assign bus = drive_masked ? masked : 4'bz;

    // Receivers
    assign edges = bus ^ {bus[0], bus[3:1]};
    assign parity = ^bus;
    assign driven = drive_mixed | drive_masked;
endmodule
