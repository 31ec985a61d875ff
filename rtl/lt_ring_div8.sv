// -----------------------------------------------------------------------------
// lt_ring_div8: ripple divide-by-8 of three toggle flip-flops on the ring clock.
// Stage 0 is clocked by ring_clk, stages 1 and 2 by the Q of the stage before,
// so only stage 0 runs at the ring rate. All three are cleared while rst_n is
// low; rst_n must be released synchronously to ring_clk (lt_reset_sync clocked
// by ring_clk itself: a synchroniser on ring/8 would never release).
// div8 is a 50 % duty clock at ring_clk / 8.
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
