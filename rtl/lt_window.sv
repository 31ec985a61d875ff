// -----------------------------------------------------------------------------
// lt_window.sv   measurement window, count, pass and done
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
                            // empty window, closed at once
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
