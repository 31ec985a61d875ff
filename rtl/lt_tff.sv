// -----------------------------------------------------------------------------
// lt_tff.sv   toggle flip-flop with asynchronous clear
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module lt_tff (
    input  wire clk,
    input  wire rst_n,   // asynchronous clear
    output logic q
);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) q <= 1'b0;
        else        q <= ~q;
    end
endmodule

`default_nettype wire
