// ---------------------------------------------------------------
// ident_block.v : identity and entropy block, first version
// ---------------------------------------------------------------
// The challenge register runs from a clock port until the handshake
// controller exists. Every row cell of the library sits in the test
// strip, driven from challenge bits and read by a kit flop.

`default_nettype none

module ident_block (
    input  wire        clk,
    input  wire        rst_n,
    output wire [15:0] challenge,
    output reg         strip_c2
);

    // challenge register
    lfsr16 u_lfsr (
        .clk   (clk),
        .rst_n (rst_n),
        .state (challenge)
    );

    // test strip
    wire strip_c2_y;

    ump_c2_1 u_strip_c2 (
        .A (challenge[3]),
        .B (challenge[9]),
        .Y (strip_c2_y)
    );

    always @(posedge clk)
        strip_c2 <= strip_c2_y;

endmodule

`default_nettype wire
