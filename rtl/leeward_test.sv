// -----------------------------------------------------------------------------
// leeward_test: test controller of the leeward-drive driver (1.2 V core logic).
//
// In test mode the driver and its return buffer close an inverting ring whose
// output ret clocks ring_clk (290 MHz to 1.25 GHz, duty cycle not 50 %).
//
// Ring side (kept minimal for 1.25 GHz; no clock gate at the ring rate):
//   u_ring_rst  two flip-flops on ring_clk release the divider reset; the reset
//               is asserted at once while test_en or rst_n is low. Clocked by
//               ring_clk itself: a synchroniser on ring/8 would deadlock.
//   u_div       ripple divide-by-8 of three toggle flip-flops.
//   u_gray      free-running 16-bit Gray counter on ring/8.
// Tester side (tester_clk, 1 MHz to 100 MHz):
//   u_tst_rst   rst_n released on tester_clk (asserted at once).
//   u_sync      two flip-flops bring the Gray count in, all bits on one edge.
//   u_window    window, count = close - open (mod 2^16), pass, done.
//
// Timing seen at the ports, E0 being the tester_clk rising edge that first
// samples start high (start is edge-triggered, and ignored while busy):
//   the window is window_len tester cycles, E0 to E0 + window_len;
//   count and pass are valid and done rises at edge E0 + window_len + 4;
//   done stays high until the next start or reset.
// count is ring/8 edges in the window (ring edges / 8), within one count.
// A dead or stopped ring gives count 0, and done rises whatever the ring does.
// After rst_n rises the tester side stays in reset for two tester_clk edges, so
// start must rise on the third edge after rst_n or later.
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
    // ---------------- ring_clk side ----------------
    logic        ring_arst_n;
    logic        ring_rst_n;
    logic        ring_div8;
    logic [15:0] ring_gray;

    assign ring_arst_n = rst_n & test_en;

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

    // ---------------- tester_clk side ----------------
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
