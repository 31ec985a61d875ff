// -----------------------------------------------------------------------------
// lt_reset_sync.sv   reset synchroniser, asynchronous assertion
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

    // Apply a reset that is low from time 0 once at time 0, because the
    // event control sees no falling edge then and the flip-flops would stay
    // unknown while clk is stopped.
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
