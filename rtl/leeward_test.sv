// -----------------------------------------------------------------------------
// leeward_test.sv   test controller, ring counter and tester window
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module leeward_test (
    input  wire         ring_clk,
    input  wire         test_en,
    input  wire         tester_clk,
    input  wire         rst_n,
    input  wire         start,
    input  wire  [7:0]  window_len,
    input  wire  [15:0] limit_lo,
    input  wire  [15:0] limit_hi,
    output logic [15:0] count,
    output logic        pass,
    output logic        done
);
    // -------------------------------------------------------------------------
    // Ring clock side
    // -------------------------------------------------------------------------

    logic        ring_arst_n;
    logic        ring_rst_n;
    logic        ring_div8;
    logic [15:0] ring_gray;

    assign ring_arst_n = rst_n & test_en;

    // Release the ring reset on ring_clk itself, because a synchroniser
    // clocked by ring/8 would never leave reset.
    lt_reset_sync u_ring_rst (
        .clk      (ring_clk),
        .arst_n   (ring_arst_n),
        .rst_out_n(ring_rst_n)
    );

    lt_ring_div8 u_div (
        .ring_clk(ring_clk),
        .rst_n   (ring_rst_n),
        .div8    (ring_div8)
    );

    lt_gray_counter #(.W(16)) u_gray (
        .clk  (ring_div8),
        .rst_n(ring_rst_n),
        .gray (ring_gray)
    );

    // -------------------------------------------------------------------------
    // Tester clock side
    // -------------------------------------------------------------------------

    logic        tst_rst_n;
    logic [15:0] gray_sync;

    lt_reset_sync u_tst_rst (
        .clk      (tester_clk),
        .arst_n   (rst_n),
        .rst_out_n(tst_rst_n)
    );

    lt_sync2 #(.W(16)) u_sync (
        .clk  (tester_clk),
        .rst_n(tst_rst_n),
        .d    (ring_gray),
        .q    (gray_sync)
    );

    lt_window #(.W(16), .DONE_LAT(4)) u_window (
        .clk       (tester_clk),
        .rst_n     (tst_rst_n),
        .start     (start),
        .window_len(window_len),
        .limit_lo  (limit_lo),
        .limit_hi  (limit_hi),
        .gray_sync (gray_sync),
        .count     (count),
        .pass      (pass),
        .done      (done)
    );
endmodule

`default_nettype wire
