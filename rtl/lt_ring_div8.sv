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
    logic div2, div4;

    lt_tff     u_t0 (.clk(ring_clk), .rst_n(rst_n), .q(q0));   // ring / 2
    lt_clk_buf u_b0 (.a(q0), .y(div2));
    lt_tff     u_t1 (.clk(div2),     .rst_n(rst_n), .q(q1));   // ring / 4
    lt_clk_buf u_b1 (.a(q1), .y(div4));
    lt_tff     u_t2 (.clk(div4),     .rst_n(rst_n), .q(q2));   // ring / 8
    lt_clk_buf u_b2 (.a(q2), .y(div8));
endmodule

`default_nettype wire
