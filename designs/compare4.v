// ----------------------------------------------------------------------------
// compare4.v: 4-bit equality comparator
// ----------------------------------------------------------------------------

module compare4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       eq
);

    assign eq = (a == b);

endmodule
