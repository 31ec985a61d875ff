// -----------------------------------------------------------------------------
// lt_ring_div8.sv   ripple divide-by-8 on the ring clock
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module lt_ring_div8 (
    input  wire  ring_clk,
    input  wire  rst_n,      // asynchronous clear, released on ring_clk
    output logic div8
);
    logic q0, q1, q2;

    lt_tff u_t0 (.clk(ring_clk), .rst_n(rst_n), .q(q0));   // ring / 2
    lt_tff u_t1 (.clk(q0),       .rst_n(rst_n), .q(q1));   // ring / 4
    lt_tff u_t2 (.clk(q1),       .rst_n(rst_n), .q(q2));   // ring / 8

    assign div8 = q2;
endmodule

`default_nettype wire
