// ----------------------------------------------------------------------------
// adder4_wrong.v: wrong netlist of adder4 for the equivalence proof
// ----------------------------------------------------------------------------

// Deliberately wrong netlist, for the tests of the equivalence proof. It is
// designs/adder4.v with one change: the carry out of bit 2 drops b[2] from its
// propagate term. With a[2] low, b[2] high and a carry into bit 2, carry[3] is
// then low where the design has it high.

module adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       cin,
    output wire [3:0] sum,
    output wire       cout
);

    wire [4:0] carry;

    assign carry[0] = cin;

    // full-adder bit slices
    assign sum[0]   = a[0] ^ b[0] ^ carry[0];
    assign carry[1] = a[0] & b[0] | (a[0] ^ b[0]) & carry[0];

    assign sum[1]   = a[1] ^ b[1] ^ carry[1];
    assign carry[2] = a[1] & b[1] | (a[1] ^ b[1]) & carry[1];

    assign sum[2]   = a[2] ^ b[2] ^ carry[2];
    assign carry[3] = a[2] & b[2] | a[2] & carry[2];

    assign sum[3]   = a[3] ^ b[3] ^ carry[3];
    assign carry[4] = a[3] & b[3] | (a[3] ^ b[3]) & carry[3];

    assign cout = carry[4];

endmodule
