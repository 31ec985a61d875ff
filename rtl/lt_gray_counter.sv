// -----------------------------------------------------------------------------
// lt_gray_counter: free-running W-bit Gray-code counter.
// The count is held only in Gray code, straight out of flip-flops, so at most
// one bit changes per clock and no combinational glitch reaches the other clock
// domain that samples it. The next state is gray(bin(g) + 1), computed at the
// divided rate (ring/8, 6.4 ns at 1.25 GHz).
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module lt_gray_counter #(
    parameter int W = 16
) (
    input  wire          clk,
    input  wire          rst_n,   // asynchronous clear
    output logic [W-1:0] gray
);
    logic [W-1:0] bin_now;
    logic [W-1:0] bin_next;

    lt_gray2bin #(.W(W)) u_g2b (.gray(gray), .bin(bin_now));

    assign bin_next = bin_now + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) gray <= '0;
        else        gray <= bin_next ^ (bin_next >> 1);
    end
endmodule

`default_nettype wire
