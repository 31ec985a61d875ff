// -----------------------------------------------------------------------------
// lt_gray_counter.sv   free-running Gray counter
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

    // Hold the count only in Gray code, straight from the flip-flops, so
    // the tester domain never samples more than one changing bit.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) gray <= '0;
        else        gray <= bin_next ^ (bin_next >> 1);
    end
endmodule

`default_nettype wire
