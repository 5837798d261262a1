// ----------------------------------------------------------------------------
// paths_hand.v: hand-made netlist with a true and a false path
// ----------------------------------------------------------------------------

// Written by hand in the form that Yosys's write_verilog gives a mapped design. The
// path from a through _1_ and _3_ to y is false: n1 switches only with b high, which
// holds n2 low and y high. The path from a through _1_ and _4_ to z is true with b and
// c high. The path from b through _2_ and _3_ to y is true with a low; with a high, n1
// switches as well, so those vectors count as side switching.

module hand(a, b, c, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  output z;
  wire z;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(b),
    .Y(n2)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(n1),
    .B(n2),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 _4_ (
    .A(n1),
    .B(c),
    .Y(z)
  );
endmodule
