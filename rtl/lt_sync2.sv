// -----------------------------------------------------------------------------
// lt_sync2.sv   two-flip-flop synchroniser for a Gray bus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module lt_sync2 #(
    parameter int W = 16
) (
    input  wire          clk,
    input  wire          rst_n,   // asynchronous clear
    input  wire  [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] meta;

    // Use only for a bus that changes one bit at a time (a Gray count),
    // because any other bus can be sampled half changed.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule

`default_nettype wire
