// -----------------------------------------------------------------------------
// controller_tb: short directed Icarus check of leeward_test (rtl/).
// Run by tests/test_controller.py; each check prints one line
//   CHECK <name> PASS|FAIL <details>
// and the run ends with "controller_tb: <n> checks, <m> failures".
//
// Ring model: ring_clk high for ring_high ns and low for ring_low ns (duty
// cycle not 50 %), started and stopped by ring_run; when stopped, the level
// is whatever the bench leaves on ring_clk.
// Expected counts: ring/8 edges = (window_len * tester period) / (8 * ring
// period), and the controller must be within 1 of that.
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module controller_tb;
    logic        ring_clk   = 1'b0;
    logic        test_en    = 1'b0;
    logic        tester_clk = 1'b0;
    logic        rst_n      = 1'b1;
    logic        start      = 1'b0;
    logic [7:0]  window_len = 8'd0;
    logic [15:0] limit_lo   = 16'd0;
    logic [15:0] limit_hi   = 16'hFFFF;
    wire  [15:0] count;
    wire         pass;
    wire         done;

    leeward_test dut (
        .ring_clk  (ring_clk),
        .test_en   (test_en),
        .tester_clk(tester_clk),
        .rst_n     (rst_n),
        .start     (start),
        .window_len(window_len),
        .limit_lo  (limit_lo),
        .limit_hi  (limit_hi),
        .count     (count),
        .pass      (pass),
        .done      (done)
    );

    // ---------------- clocks ----------------
    real tper      = 10.0;    // tester period, ns
    bit  tclk_run  = 1'b0;
    real ring_high = 0.5;     // ns
    real ring_low  = 1.1;     // ns
    bit  ring_run  = 1'b0;

    always begin
        if (tclk_run) begin
            #(tper / 2.0) tester_clk = 1'b1;
            #(tper / 2.0) tester_clk = 1'b0;
        end else begin
            @(posedge tclk_run);
        end
    end

    always begin
        if (ring_run) begin
            ring_clk = 1'b1;
            #(ring_high);
            ring_clk = 1'b0;
            #(ring_low);
        end else begin
            @(posedge ring_run);
        end
    end

    // ---------------- bookkeeping ----------------
    int  n_checks = 0;
    int  n_fail   = 0;
    bit  watch_x  = 1'b0;     // set once the first reset has been applied
    int  x_seen   = 0;

    // (^v) is x when any bit of v is x or z. The system function for unknown
    // bits gave wrong answers on a concatenation of nets in Icarus 13 here.
    function automatic bit has_x(input logic [17:0] v);
        return (^v) === 1'bx;
    endfunction

    function automatic bit outs_x();
        return has_x({count, pass, done});
    endfunction

    always @(negedge tester_clk) begin
        if (watch_x && outs_x()) x_seen++;
    end

    task automatic check(input string name, input bit ok, input string detail);
        n_checks++;
        if (!ok) n_fail++;
        $display("CHECK %s %s %s", name, ok ? "PASS" : "FAIL", detail);
    endtask

    function automatic logic [15:0] bin2gray(input logic [15:0] b);
        return b ^ (b >> 1);
    endfunction

    // Run one measurement: start is raised after a falling tester edge and held
    // for one cycle. Returns the number of falling edges from raising start
    // until done is seen high (window_len + 5 by design: E0 is the next rising
    // edge and done rises on E0 + window_len + 4), or -1 on timeout.
    task automatic measure(input int wl, output int latency);
        int n;
        window_len = wl[7:0];
        @(negedge tester_clk);
        start = 1'b1;
        n = 0;
        latency = -1;
        while (n < wl + 40) begin
            @(negedge tester_clk);
            start = 1'b0;
            n++;
            if (n == 1 && done !== 1'b0) begin
                // done must fall at E0 (the start edge)
                latency = -2;
                return;
            end
            if (done === 1'b1) begin
                latency = n;
                return;
            end
        end
    endtask

    task automatic ring_start(input real high_ns, input real low_ns);
        ring_high = high_ns;
        ring_low  = low_ns;
        ring_run  = 1'b1;
    endtask

    task automatic ring_stop(input logic level);
        ring_run = 1'b0;
        #(ring_high + ring_low + 0.1);
        ring_clk = level;
    endtask

    // test_en on and wait until the ring side has left reset and the
    // synchroniser has settled (a few tester cycles).
    task automatic enable_and_settle();
        test_en = 1'b1;
        repeat (6) @(negedge tester_clk);
    endtask

    task automatic full_reset();
        rst_n   = 1'b0;
        test_en = 1'b0;
        repeat (3) @(negedge tester_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge tester_clk);
    endtask

    function automatic bit near(input int got, input real expect_cnt, input real tol);
        real d;
        d = got - expect_cnt;
        if (d < 0) d = -d;
        return d <= tol;
    endfunction

    // ---------------- the checks ----------------
    int    lat;
    real   expv;
    int    c_ref;
    string s;

    initial begin
        // 1. Reset with ring_clk stopped (never toggled) and tester_clk not yet
        //    running: outputs must be known at once (asynchronous reset).
        #1 rst_n = 1'b0;
        #1;
        check("reset_no_x_clocks_stopped", !outs_x() &&
              count == 16'd0 && pass == 1'b0 && done == 1'b0,
              $sformatf("count=%h pass=%b done=%b", count, pass, done));

        // Tester clock on, rst_n released, ring_clk still stopped, test_en on.
        tper     = 10.0;
        tclk_run = 1'b1;
        watch_x  = 1'b1;
        repeat (3) @(negedge tester_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge tester_clk);
        test_en = 1'b1;
        repeat (5) @(negedge tester_clk);
        check("reset_no_x_ring_stopped", !outs_x() &&
              !has_x({2'b00, dut.ring_gray}) && !has_x({2'b00, dut.gray_sync}),
              $sformatf("count=%h pass=%b done=%b gray=%h sync=%h", count, pass, done, dut.gray_sync,
                        dut.ring_gray));

        // 2. Ring held low (never started): count 0, pass 0, done 1.
        limit_lo = 16'd1;
        limit_hi = 16'hFFFF;
        measure(20, lat);
        check("ring_held_low", lat == 25 && count == 16'd0 && pass == 1'b0 && done === 1'b1,
              $sformatf("latency=%0d count=%0d pass=%b done=%b", lat, count, pass, done));

        // Inclusive limit boundaries on a count of exactly 0.
        limit_lo = 16'd0;
        limit_hi = 16'd0;
        measure(3, lat);
        check("limits_inclusive_at_zero", lat == 8 && count == 16'd0 && pass === 1'b1,
              $sformatf("latency=%0d count=%0d pass=%b", lat, count, pass));

        // 3. Ring held high.
        ring_clk = 1'b1;
        limit_lo = 16'd1;
        limit_hi = 16'hFFFF;
        repeat (4) @(negedge tester_clk);
        measure(20, lat);
        check("ring_held_high", lat == 25 && count == 16'd0 && pass == 1'b0 && done === 1'b1,
              $sformatf("latency=%0d count=%0d pass=%b", lat, count, pass));
        ring_clk = 1'b0;

        // 4. window_len 0 with a running ring: count 0 and done.
        full_reset();
        ring_start(0.5, 1.1);          // 625 MHz, 31 % duty
        enable_and_settle();
        limit_lo = 16'd0;
        limit_hi = 16'hFFFF;
        measure(0, lat);
        check("window_len_0", lat == 5 && count == 16'd0 && done === 1'b1 && pass === 1'b1,
              $sformatf("latency=%0d count=%0d pass=%b", lat, count, pass));

        // 5. Known ring rates, within 1 count.
        measure(50, lat);
        expv = 50 * 10.0 / (8 * 1.6);
        c_ref = count;
        check("ring_625mhz_count", lat == 55 && near(count, expv, 1.0),
              $sformatf("latency=%0d count=%0d expected=%.3f", lat, count, expv));

        measure(1, lat);
        expv = 1 * 10.0 / (8 * 1.6);
        check("window_len_1", lat == 6 && near(count, expv, 1.0),
              $sformatf("latency=%0d count=%0d expected=%.3f", lat, count, expv));

        // 6. Limits in both directions, on the 625 MHz count (about 39).
        limit_lo = 16'(c_ref + 5);
        limit_hi = 16'hFFFF;
        measure(50, lat);
        check("pass_count_below_lo", lat == 55 && pass === 1'b0 && near(count, c_ref, 1.0),
              $sformatf("count=%0d lo=%0d hi=%0d pass=%b", count, limit_lo, limit_hi, pass));
        limit_lo = 16'd0;
        limit_hi = 16'(c_ref - 5);
        measure(50, lat);
        check("pass_count_above_hi", lat == 55 && pass === 1'b0 && near(count, c_ref, 1.0),
              $sformatf("count=%0d lo=%0d hi=%0d pass=%b", count, limit_lo, limit_hi, pass));
        limit_lo = 16'(c_ref - 2);
        limit_hi = 16'(c_ref + 2);
        measure(50, lat);
        check("pass_count_inside", lat == 55 && pass === 1'b1 && near(count, c_ref, 1.0),
              $sformatf("count=%0d lo=%0d hi=%0d pass=%b", count, limit_lo, limit_hi, pass));

        // 7. 1.25 GHz ring (0.8 ns, high 0.3 ns): the fastest ring.
        ring_run = 1'b0;
        #5;
        full_reset();
        ring_start(0.3, 0.5);
        enable_and_settle();
        limit_lo = 16'd0;
        limit_hi = 16'hFFFF;
        measure(100, lat);
        expv = 100 * 10.0 / (8 * 0.8);
        check("ring_1g25_count", lat == 105 && near(count, expv, 1.0),
              $sformatf("latency=%0d count=%0d expected=%.3f", lat, count, expv));

        // 8. Count wraps mod 2^16: put the Gray counter just below the wrap.
        ring_stop(1'b0);
        dut.u_gray.gray = bin2gray(16'd65530);   // ring stopped: nothing else writes it now
        repeat (6) @(negedge tester_clk);
        ring_start(0.3, 0.5);
        repeat (6) @(negedge tester_clk);
        measure(100, lat);
        check("count_wraps_mod_2_16", lat == 105 && near(count, expv, 1.0) &&
              dut.ring_gray < 16'd1000,
              $sformatf("count=%0d expected=%.3f gray_now=%h", count, expv, dut.ring_gray));

        // 9. Ring stopped in the window: done still rises, count is the edges
        //    before the stop (tolerance 3 for the synchroniser's shift).
        ring_run = 1'b0;
        #5;
        full_reset();
        ring_start(0.5, 1.1);
        enable_and_settle();
        window_len = 8'd100;
        fork
            measure(100, lat);
            begin
                repeat (31) @(negedge tester_clk);
                ring_stop(1'b1);
            end
        join
        expv = 30 * 10.0 / (8 * 1.6);
        check("ring_stopped_in_window", lat == 105 && done === 1'b1 && near(count, expv, 3.0),
              $sformatf("latency=%0d count=%0d about=%.2f", lat, count, expv));

        // 10. test_en dropped mid-window: done must not hang.
        ring_clk = 1'b0;
        ring_start(0.5, 1.1);
        repeat (6) @(negedge tester_clk);
        fork
            measure(60, lat);
            begin
                repeat (20) @(negedge tester_clk);
                test_en = 1'b0;
            end
        join
        check("test_en_dropped_mid_window", lat == 65 && done === 1'b1 &&
              !outs_x(),
              $sformatf("latency=%0d count=%0d pass=%b", lat, count, pass));

        // 11. start soon after test_en: done in time, count no more than the
        //     full window's.
        measure(0, lat);                // clears done
        @(negedge tester_clk);
        test_en = 1'b1;
        measure(50, lat);
        expv = 50 * 10.0 / (8 * 1.6);
        check("start_soon_after_test_en", lat == 55 && done === 1'b1 && count <= 16'(int'(expv) + 1),
              $sformatf("latency=%0d count=%0d full_window=%.2f", lat, count, expv));

        // 12. Slow end: 1 MHz tester, 290 MHz ring, window 255.
        tper = 1000.0;
        ring_run = 1'b0;
        #5;
        full_reset();
        ring_start(1.2, 2.248);         // 3.448 ns
        enable_and_settle();
        measure(255, lat);
        expv = 255 * 1000.0 / (8 * 3.448);
        check("ring_290mhz_tester_1mhz_count", lat == 260 && near(count, expv, 1.0),
              $sformatf("latency=%0d count=%0d expected=%.3f", lat, count, expv));

        check("no_x_on_outputs_after_reset", x_seen == 0,
              $sformatf("unknown samples=%0d", x_seen));

        $display("controller_tb: %0d checks, %0d failures", n_checks, n_fail);
        $finish;
    end

    initial begin
        #5ms;
        $display("CHECK timeout FAIL simulation ran too long");
        $finish;
    end
endmodule
