// ----------------------------------------------------------------------------
// foreign_cells.v: netlist holding cells outside the written library
// ----------------------------------------------------------------------------

// kit cell that the written library does not hold
(* blackbox *)
module sky130_fd_sc_hd__xor2_1 (
    input  wire A,
    input  wire B,
    output wire X
);
endmodule

module foreign_cells (
    input  wire clk,
    input  wire a,
    input  wire b,
    output wire y,
    output reg  q
);

    wire a_n;

    sky130_fd_sc_hd__inv_1  inverter  (.A(a),   .Y(a_n));
    sky130_fd_sc_hd__xor2_1 exclusive (.A(a_n), .B(b), .X(y));

    // map.ys has no dfflibmap, so this stays a Yosys $_DFF_P_
    always @(posedge clk)
        q <= a_n;

endmodule
