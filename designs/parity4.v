// ----------------------------------------------------------------------------
// parity4.v: 4-bit parity tree
// ----------------------------------------------------------------------------

module parity4 (
    input  wire [3:0] a,
    output wire       y
);

    wire parity;

    assign parity = ^a;

    // output buffer
    // ABC never places buf_1, so it is placed here by name to put it on a timed path.
    sky130_fd_sc_hd__buf_1 drive (.A(parity), .X(y));

endmodule
