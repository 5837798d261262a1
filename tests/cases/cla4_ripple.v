// ----------------------------------------------------------------------------
// cla4_ripple.v: carry recurrence that cla4 must equal
// ----------------------------------------------------------------------------

// The recurrence c[i+1] = g[i] | p[i] & c[i] written bit by bit, with no
// lookahead and no library cell, for the test that designs/cla4.v computes it.

module cla4 (
    input  wire [3:0] g,
    input  wire [3:0] p,
    input  wire       c0,
    output wire [4:1] c
);

    wire [4:0] carry;

    assign carry[0]   = c0;
    assign carry[4:1] = g | p & carry[3:0];
    assign c          = carry[4:1];

endmodule
