// ----------------------------------------------------------------------------
// cla4_wrong.v: wrong netlist of cla4 for the equivalence proof
// ----------------------------------------------------------------------------

// Deliberately wrong netlist, for the tests of the equivalence proof. It is
// designs/cla4.v with one change: input A2 of the a21oi_1 instance carry3 is
// connected to g[0] instead of c0. With c0 high, p[2:0] high and g[2:0] low,
// c[3] is then low where the design has it high.

module cla4 (
    input  wire [3:0] g,
    input  wire [3:0] p,
    input  wire       c0,
    output wire [4:1] c
);

    // group generate and propagate of bits i down to 0
    wire [3:0] group_g;
    wire [3:0] group_p;

    assign group_g[0] = g[0];
    assign group_g[1] = g[1] | p[1] & g[0];
    assign group_g[2] = g[2] | p[2] & g[1] | p[2] & p[1] & g[0];
    assign group_g[3] = g[3] | p[3] & g[2] | p[3] & p[2] & g[1] | p[3] & p[2] & p[1] & g[0];

    assign group_p[0] = p[0];
    assign group_p[1] = p[1] & p[0];
    assign group_p[2] = p[2] & p[1] & p[0];
    assign group_p[3] = p[3] & p[2] & p[1] & p[0];

    // inverted carries
    // ABC's default script never picks a21oi_1, so each carry stage is placed by
    // name to put the cell on a timed path.
    wire [4:1] carry_n;

    sky130_fd_sc_hd__a21oi_1 carry1 (.A1(group_p[0]), .A2(c0), .B1(group_g[0]), .Y(carry_n[1]));
    sky130_fd_sc_hd__a21oi_1 carry2 (.A1(group_p[1]), .A2(c0), .B1(group_g[1]), .Y(carry_n[2]));
    sky130_fd_sc_hd__a21oi_1 carry3 (.A1(group_p[2]), .A2(g[0]), .B1(group_g[2]), .Y(carry_n[3]));
    sky130_fd_sc_hd__a21oi_1 carry4 (.A1(group_p[3]), .A2(c0), .B1(group_g[3]), .Y(carry_n[4]));

    assign c = ~carry_n;

endmodule
