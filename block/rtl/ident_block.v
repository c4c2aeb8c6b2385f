// ---------------------------------------------------------------
// ident_block.v : identity and entropy block, first version
// ---------------------------------------------------------------
// The challenge register runs from a clock port until the two
// handshake stages are built. Every row cell of the library sits in
// the test strip, driven from challenge bits and read by a kit flop.

`default_nettype none

module ident_block (
    input  wire        clk,
    input  wire        rst_n,
    output wire [15:0] challenge,
    output reg         strip_c2,
    output reg         strip_hsc_wack,
    output reg         strip_hsc_rack,
    output reg         strip_mutex_g1,
    output reg         strip_mutex_g2
);

    // challenge register
    lfsr16 u_lfsr (
        .clk   (clk),
        .rst_n (rst_n),
        .state (challenge)
    );

    // test strip
    wire strip_c2_y;
    wire strip_hsc_wack_y;
    wire strip_hsc_rack_y;
    wire strip_mutex_g1_y;
    wire strip_mutex_g2_y;

    ump_c2_1 u_strip_c2 (
        .A (challenge[3]),
        .B (challenge[9]),
        .Y (strip_c2_y)
    );

    ump_hsc_1 u_strip_hsc (
        .WREQ (challenge[5]),
        .RREQ (challenge[12]),
        .WACK (strip_hsc_wack_y),
        .RACK (strip_hsc_rack_y)
    );

    ump_mutex_1 u_strip_mutex (
        .R1 (challenge[7]),
        .R2 (challenge[14]),
        .G1 (strip_mutex_g1_y),
        .G2 (strip_mutex_g2_y)
    );

    always @(posedge clk) begin
        strip_c2       <= strip_c2_y;
        strip_hsc_wack <= strip_hsc_wack_y;
        strip_hsc_rack <= strip_hsc_rack_y;
        strip_mutex_g1 <= strip_mutex_g1_y;
        strip_mutex_g2 <= strip_mutex_g2_y;
    end

endmodule

`default_nettype wire
