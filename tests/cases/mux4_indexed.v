// ----------------------------------------------------------------------------
// mux4_indexed.v: indexed select that mux4 must equal
// ----------------------------------------------------------------------------

// The select written as one indexed part of d, with no tree and no library
// cell, for the test that designs/mux4.v passes d[s].

module mux4 (
    input  wire [3:0] d,
    input  wire [1:0] s,
    output wire       y
);

    assign y = d[s];

endmodule
