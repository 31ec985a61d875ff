// -----------------------------------------------------------------------------
// lt_tff: toggle flip-flop with asynchronous active-low clear.
// One stage of the ripple divide-by-8 on the ring clock. Its only logic is the
// inverter from Q to D, so it runs at the ring rate (1.25 GHz) without a
// synchronous adder in the path.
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
