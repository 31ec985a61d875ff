// -----------------------------------------------------------------------------
// lt_sync2: two-flip-flop synchroniser for a W-bit bus, all bits sampled on the
// same clock edge. Only for buses in which at most one bit changes between
// samples (a Gray count): the result is then one of two adjacent values.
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
