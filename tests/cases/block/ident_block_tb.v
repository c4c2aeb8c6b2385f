// ---------------------------------------------------------------
// ident_block_tb.v : challenge and strip outputs per clock
// ---------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module ident_block_tb;

    localparam HALF = 5;

    integer cycles;
    integer cycle;

    reg         clk;
    reg         rst_n;
    wire [15:0] challenge;
    wire        strip_c2;
    wire        strip_hsc_wack;
    wire        strip_hsc_rack;
    wire        strip_mutex_g1;
    wire        strip_mutex_g2;

`ifdef BLOCK_POWER_PORTS
    supply1 vpwr;
    supply0 vgnd;
`endif

    ident_block dut (
`ifdef BLOCK_POWER_PORTS
        .VPWR           (vpwr),
        .VGND           (vgnd),
`endif
        .clk            (clk),
        .rst_n          (rst_n),
        .challenge      (challenge),
        .strip_c2       (strip_c2),
        .strip_hsc_wack (strip_hsc_wack),
        .strip_hsc_rack (strip_hsc_rack),
        .strip_mutex_g1 (strip_mutex_g1),
        .strip_mutex_g2 (strip_mutex_g2)
    );

    task row(input integer number);
        $display({"cycle %0d challenge %h strip_c2 %b strip_hsc_wack %b strip_hsc_rack %b ",
                  "strip_mutex_g1 %b strip_mutex_g2 %b"},
                 number, challenge, strip_c2, strip_hsc_wack, strip_hsc_rack, strip_mutex_g1, strip_mutex_g2);
    endtask

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
            $fatal(1, "ident_block_tb: give +cycles=N, N at least 1");

        // reset with the clock held low
        // rst_n starts high so that its fall is a clean negedge for the
        // register, whatever order the time-zero processes run in.
        clk   = 1'b0;
        rst_n = 1'b1;
        #(HALF)     rst_n = 1'b0;
        #(2 * HALF) rst_n = 1'b1;
        #(2 * HALF);
        row(0);

        // clock
        for (cycle = 1; cycle <= cycles; cycle = cycle + 1) begin
            #(HALF) clk = 1'b1;
            #(HALF) clk = 1'b0;
            row(cycle);
        end

        $display("done %0d", cycles);
        $finish(0);
    end

endmodule

`default_nettype wire
