// -----------------------------------------------------------------------------
// lt_window: the tester-clock side of leeward_test. It owns the measurement
// window, count, pass and done, so done never depends on the ring.
//
// gray_sync is the ring/8 Gray count already through the two-flip-flop
// synchroniser. It is converted to binary and registered (gbin). Cycle by cycle,
// numbering as E0 the tester_clk edge that first samples start high:
//   E0            window opens: open <= gbin, window_len is latched, done,
//                 count and pass are cleared.
//   E0+window_len window closes: count <= gbin - open (mod 2^16).
//                 window_len 0 closes at E0 itself, so count is 0.
//   close+1       pass <= limit_lo <= count <= limit_hi
//   close+DONE_LAT done rises and stays high until the next start or reset.
// Both ends of the window see the same synchroniser latency (two flip-flops
// plus the gbin register), so the window is exactly window_len tester cycles
// long, shifted by that latency; each end adds at most one count of doubt.
// A rising edge of start begins a measurement; start is ignored while one is
// running (from E0 until done rises). A stopped ring gives equal samples at
// open and close, so count 0.
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module lt_window #(
    parameter int W        = 16,
    parameter int DONE_LAT = 4    // tester cycles from the close to done (>= 2)
) (
    input  wire          clk,         // tester_clk
    input  wire          rst_n,       // asynchronous clear, released on clk
    input  wire          start,
    input  wire  [7:0]   window_len,
    input  wire  [W-1:0] limit_lo,
    input  wire  [W-1:0] limit_hi,
    input  wire  [W-1:0] gray_sync,   // synchronised Gray count of ring/8
    output logic [W-1:0] count,
    output logic         pass,
    output logic         done
);
    localparam logic [1:0] S_IDLE   = 2'd0;   // idle, or done held high
    localparam logic [1:0] S_WINDOW = 2'd1;   // window open
    localparam logic [1:0] S_SETTLE = 2'd2;   // window closed, done pending

    logic [1:0]   state;
    logic [7:0]   timer;
    logic         start_q;
    logic [W-1:0] gbin_now;
    logic [W-1:0] gbin;
    logic [W-1:0] open_bin;
    logic         start_rise;

    lt_gray2bin #(.W(W)) u_g2b (.gray(gray_sync), .bin(gbin_now));

    assign start_rise = start & ~start_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_IDLE;
            timer    <= '0;
            start_q  <= 1'b0;
            gbin     <= '0;
            open_bin <= '0;
            count    <= '0;
            pass     <= 1'b0;
            done     <= 1'b0;
        end else begin
            start_q <= start;
            gbin    <= gbin_now;
            case (state)
                S_IDLE: begin
                    if (start_rise) begin
                        done     <= 1'b0;
                        pass     <= 1'b0;
                        count    <= '0;
                        open_bin <= gbin;
                        if (window_len == 8'd0) begin
                            // Empty window: opens and closes on the same edge.
                            state <= S_SETTLE;
                            timer <= 8'(DONE_LAT - 1);
                        end else begin
                            state <= S_WINDOW;
                            timer <= window_len - 8'd1;
                        end
                    end
                end
                S_WINDOW: begin
                    if (timer == 8'd0) begin
                        count <= gbin - open_bin;
                        state <= S_SETTLE;
                        timer <= 8'(DONE_LAT - 1);
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end
                S_SETTLE: begin
                    pass <= (count >= limit_lo) && (count <= limit_hi);
                    if (timer == 8'd0) begin
                        done  <= 1'b1;
                        state <= S_IDLE;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end
                default: state <= S_IDLE;
            endcase
        end
    end
endmodule

`default_nettype wire
