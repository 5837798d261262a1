// ----------------------------------------------------------------------------
// parity4_inverted.v: wrong mapping of parity4 for the equivalence proof
// ----------------------------------------------------------------------------

// Deliberately wrong mapped netlist, for the tests of the equivalence proof. It is
// the mapped.v that synth/map.ys (Yosys 0.69) writes for the parity4 design on the
// made-up library of test_mapping, without the Yosys banner line and with one change.
// An inv_1 (inverted) is placed on the output of nand2_1 instance _27_, so nand2_1
// _34_, the one load of net _05_, sees its complement.

module parity4(a, y);
  input [3:0] a;
  wire [3:0] a;
  output y;
  wire y;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _05_n;
  wire _06_;
  wire _07_;
  wire _08_;
  wire _09_;
  wire _10_;
  wire _11_;
  wire _12_;
  wire _13_;
  wire _14_;
  wire _15_;
  wire _16_;
  wire _17_;
  sky130_fd_sc_hd__inv_1 _18_ (
    .A(a[2]),
    .Y(_14_)
  );
  sky130_fd_sc_hd__inv_1 _19_ (
    .A(a[3]),
    .Y(_15_)
  );
  sky130_fd_sc_hd__inv_1 _20_ (
    .A(a[0]),
    .Y(_16_)
  );
  sky130_fd_sc_hd__inv_1 _21_ (
    .A(a[1]),
    .Y(_17_)
  );
  sky130_fd_sc_hd__nand2_1 _22_ (
    .A(_16_),
    .B(_17_),
    .Y(_00_)
  );
  sky130_fd_sc_hd__nand2_1 _23_ (
    .A(a[0]),
    .B(a[1]),
    .Y(_01_)
  );
  sky130_fd_sc_hd__nand2_1 _24_ (
    .A(_16_),
    .B(a[1]),
    .Y(_02_)
  );
  sky130_fd_sc_hd__nand2_1 _25_ (
    .A(a[0]),
    .B(_17_),
    .Y(_03_)
  );
  sky130_fd_sc_hd__nand2_1 _26_ (
    .A(_02_),
    .B(_03_),
    .Y(_04_)
  );
  sky130_fd_sc_hd__nand2_1 _27_ (
    .A(_00_),
    .B(_01_),
    .Y(_05_n)
  );
  sky130_fd_sc_hd__inv_1 inverted (
    .A(_05_n),
    .Y(_05_)
  );
  sky130_fd_sc_hd__nand2_1 _28_ (
    .A(a[2]),
    .B(_15_),
    .Y(_06_)
  );
  sky130_fd_sc_hd__nand2_1 _29_ (
    .A(_14_),
    .B(a[3]),
    .Y(_07_)
  );
  sky130_fd_sc_hd__nand2_1 _30_ (
    .A(a[2]),
    .B(a[3]),
    .Y(_08_)
  );
  sky130_fd_sc_hd__nand2_1 _31_ (
    .A(_14_),
    .B(_15_),
    .Y(_09_)
  );
  sky130_fd_sc_hd__nand2_1 _32_ (
    .A(_08_),
    .B(_09_),
    .Y(_10_)
  );
  sky130_fd_sc_hd__nand2_1 _33_ (
    .A(_06_),
    .B(_07_),
    .Y(_11_)
  );
  sky130_fd_sc_hd__nand2_1 _34_ (
    .A(_05_),
    .B(_11_),
    .Y(_12_)
  );
  sky130_fd_sc_hd__nand2_1 _35_ (
    .A(_04_),
    .B(_10_),
    .Y(_13_)
  );
  sky130_fd_sc_hd__nand2_1 _36_ (
    .A(_12_),
    .B(_13_),
    .Y(y)
  );
endmodule
