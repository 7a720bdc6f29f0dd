// Yosys techmap of $_TBUF_ onto sky130_fd_sc_hd__ebufn_4 for the mapping check

// TE_B is active low. The inverter stays a $_NOT_ so that ABC maps it with the
// enable logic, usually into the gate that makes the enable.
(* techmap_celltype = "$_TBUF_" *)
module tbuf_ebufn_4 (
    input  A,
    input  E,
    output Y
);
    wire enable_low;

    \$_NOT_ invert_enable (.A(E), .Y(enable_low));
    sky130_fd_sc_hd__ebufn_4 _TECHMAP_REPLACE_ (.A(A), .TE_B(enable_low), .Z(Y));
endmodule
