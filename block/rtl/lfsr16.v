// ---------------------------------------------------------------
// lfsr16.v : 16-bit challenge register
// ---------------------------------------------------------------

`default_nettype none

module lfsr16 (
    input  wire        clk,
    input  wire        rst_n,
    output reg  [15:0] state
);

    // x^16 + x^14 + x^13 + x^11 + 1, shifting towards bit 15
    wire feedback = state[15] ^ state[13] ^ state[12] ^ state[10];

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= 16'hace1;
        else
            state <= {state[14:0], feedback};

endmodule

`default_nettype wire
