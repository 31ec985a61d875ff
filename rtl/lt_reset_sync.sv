// -----------------------------------------------------------------------------
// lt_reset_sync: reset synchroniser, asynchronous assertion and release
// synchronised to clk through two flip-flops.
// rst_out_n falls at once with arst_n and rises on the second rising clk edge
// after arst_n rises. With clk stopped it stays low (in reset).
//
// Simulation only (not SYNTHESIS): a reset held low from time 0 has no falling
// edge for the event control to see (Icarus, and ivlng under d_cosim, set the
// inputs before the processes start), so with clk stopped the flip-flops would
// stay unknown. The initial block applies the level once at time 0, as the
// hardware's level-sensitive clear does; rst_out_n then falls from x to 0, a
// real edge for every flip-flop that it clears.
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module lt_reset_sync (
    input  wire  clk,
    input  wire  arst_n,     // asynchronous, active low
    output logic rst_out_n   // synchronous release, active low
);
    logic meta_n;

    always @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            meta_n    <= 1'b0;
            rst_out_n <= 1'b0;
        end else begin
            meta_n    <= 1'b1;
            rst_out_n <= meta_n;
        end
    end

`ifndef SYNTHESIS
    initial begin
        #0;
        if (arst_n === 1'b0) begin
            meta_n    = 1'b0;
            rst_out_n = 1'b0;
        end
    end
`endif
endmodule

`default_nettype wire
