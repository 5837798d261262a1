// ----------------------------------------------------------------------------
// mux4.v: 4-to-1 multiplexer tree
// ----------------------------------------------------------------------------

module mux4 (
    input  wire [3:0] d,
    input  wire [1:0] s,
    output wire       y
);

    // first level, selected by s[0]
    wire low  = s[0] ? d[1] : d[0];
    wire high = s[0] ? d[3] : d[2];

    // second level, selected by s[1]
    assign y = s[1] ? high : low;

endmodule
