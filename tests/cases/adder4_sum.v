// ----------------------------------------------------------------------------
// adder4_sum.v: arithmetic sum that adder4 must equal
// ----------------------------------------------------------------------------

// The sum written with the + operator, with no bit slices and no library cell,
// for the test that designs/adder4.v adds.

module adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       cin,
    output wire [3:0] sum,
    output wire       cout
);

    assign {cout, sum} = a + b + cin;

endmodule
