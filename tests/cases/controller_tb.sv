// -----------------------------------------------------------------------------
// controller_tb.sv   directed checks of leeward_test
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

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------

    real tester_period  = 10.0;   // ns
    bit  tester_running = 1'b0;
    real ring_high      = 0.5;    // ns
    real ring_low       = 1.1;    // ns
    bit  ring_running   = 1'b0;

    always begin
        if (tester_running) begin
            #(tester_period / 2.0) tester_clk = 1'b1;
            #(tester_period / 2.0) tester_clk = 1'b0;
        end else begin
            @(posedge tester_running);
        end
    end

    always begin
        if (ring_running) begin
            ring_clk = 1'b1;
            #(ring_high);
            ring_clk = 1'b0;
            #(ring_low);
        end else begin
            @(posedge ring_running);
        end
    end

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    int  checks          = 0;
    int  failures        = 0;
    bit  watch_unknown   = 1'b0;   // after the first reset
    int  unknown_samples = 0;

    // Test with (^v) rather than $isunknown, because Icarus 13 returned 1 for
    // a concatenation of nets with every bit 0.
    function automatic bit has_unknown(input logic [17:0] v);
        return (^v) === 1'bx;
    endfunction

    function automatic bit outputs_unknown();
        return has_unknown({count, pass, done});
    endfunction

    always @(negedge tester_clk) begin
        if (watch_unknown && outputs_unknown()) unknown_samples++;
    end

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) failures++;
        $display("CHECK %s %s %s", name, ok ? "PASS" : "FAIL", detail);
    endtask

    function automatic logic [15:0] binary_to_gray(input logic [15:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // Count falling tester edges from start to done high. The design gives
    // window_len + 5, because start rises on a falling edge and E0 is the next
    // rising one. -1 is a time-out and -2 a done that did not fall.
    task automatic measure(input int length, output int latency);
        int edges;
        window_len = length[7:0];
        @(negedge tester_clk);
        start = 1'b1;
        edges = 0;
        latency = -1;
        while (edges < length + 40) begin
            @(negedge tester_clk);
            start = 1'b0;
            edges++;
            if (edges == 1 && done !== 1'b0) begin
                // done must fall at E0
                latency = -2;
                return;
            end
            if (done === 1'b1) begin
                latency = edges;
                return;
            end
        end
    endtask

    task automatic ring_start(input real high_ns, input real low_ns);
        ring_high    = high_ns;
        ring_low     = low_ns;
        ring_running = 1'b1;
    endtask

    task automatic ring_stop(input logic level);
        ring_running = 1'b0;
        #(ring_high + ring_low + 0.1);
        ring_clk = level;
    endtask

    // test_en on, ring side settled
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

    function automatic bit near(input int got, input real target, input real tolerance);
        real difference;
        difference = got - target;
        if (difference < 0) difference = -difference;
        return difference <= tolerance;
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    int  latency;
    real expected;
    int  reference;

    initial begin
        // reset, both clocks stopped
        #1 rst_n = 1'b0;
        #1;
        check("reset_no_x_clocks_stopped", !outputs_unknown() &&
              count == 16'd0 && pass == 1'b0 && done == 1'b0,
              $sformatf("count=%h pass=%b done=%b", count, pass, done));

        // tester clock on, ring stopped
        tester_period  = 10.0;
        tester_running = 1'b1;
        watch_unknown  = 1'b1;
        repeat (3) @(negedge tester_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge tester_clk);
        test_en = 1'b1;
        repeat (5) @(negedge tester_clk);
        check("reset_no_x_ring_stopped", !outputs_unknown() &&
              !has_unknown({2'b00, dut.ring_gray}) && !has_unknown({2'b00, dut.gray_sync}),
              $sformatf("count=%h pass=%b done=%b gray=%h sync=%h", count, pass, done, dut.gray_sync,
                        dut.ring_gray));

        // ring held low
        limit_lo = 16'd1;
        limit_hi = 16'hFFFF;
        measure(20, latency);
        check("ring_held_low", latency == 25 && count == 16'd0 && pass == 1'b0 && done === 1'b1,
              $sformatf("latency=%0d count=%0d pass=%b done=%b", latency, count, pass, done));

        // inclusive limits at zero
        limit_lo = 16'd0;
        limit_hi = 16'd0;
        measure(3, latency);
        check("limits_inclusive_at_zero", latency == 8 && count == 16'd0 && pass === 1'b1,
              $sformatf("latency=%0d count=%0d pass=%b", latency, count, pass));

        // ring held high
        ring_clk = 1'b1;
        limit_lo = 16'd1;
        limit_hi = 16'hFFFF;
        repeat (4) @(negedge tester_clk);
        measure(20, latency);
        check("ring_held_high", latency == 25 && count == 16'd0 && pass == 1'b0 && done === 1'b1,
              $sformatf("latency=%0d count=%0d pass=%b", latency, count, pass));
        ring_clk = 1'b0;

        // empty window, ring running
        full_reset();
        ring_start(0.5, 1.1);   // 625 MHz, 31 % duty
        enable_and_settle();
        limit_lo = 16'd0;
        limit_hi = 16'hFFFF;
        measure(0, latency);
        check("window_len_0", latency == 5 && count == 16'd0 && done === 1'b1 && pass === 1'b1,
              $sformatf("latency=%0d count=%0d pass=%b", latency, count, pass));

        // known ring rates
        measure(50, latency);
        expected = 50 * 10.0 / (8 * 1.6);
        reference = count;
        check("ring_625mhz_count", latency == 55 && near(count, expected, 1.0),
              $sformatf("latency=%0d count=%0d expected=%.3f", latency, count, expected));

        measure(1, latency);
        expected = 1 * 10.0 / (8 * 1.6);
        check("window_len_1", latency == 6 && near(count, expected, 1.0),
              $sformatf("latency=%0d count=%0d expected=%.3f", latency, count, expected));

        // limits both ways, count about 39
        limit_lo = 16'(reference + 5);
        limit_hi = 16'hFFFF;
        measure(50, latency);
        check("pass_count_below_lo", latency == 55 && pass === 1'b0 && near(count, reference, 1.0),
              $sformatf("count=%0d lo=%0d hi=%0d pass=%b", count, limit_lo, limit_hi, pass));
        limit_lo = 16'd0;
        limit_hi = 16'(reference - 5);
        measure(50, latency);
        check("pass_count_above_hi", latency == 55 && pass === 1'b0 && near(count, reference, 1.0),
              $sformatf("count=%0d lo=%0d hi=%0d pass=%b", count, limit_lo, limit_hi, pass));
        limit_lo = 16'(reference - 2);
        limit_hi = 16'(reference + 2);
        measure(50, latency);
        check("pass_count_inside", latency == 55 && pass === 1'b1 && near(count, reference, 1.0),
              $sformatf("count=%0d lo=%0d hi=%0d pass=%b", count, limit_lo, limit_hi, pass));

        // fastest ring, 1.25 GHz
        ring_running = 1'b0;
        #5;
        full_reset();
        ring_start(0.3, 0.5);
        enable_and_settle();
        limit_lo = 16'd0;
        limit_hi = 16'hFFFF;
        measure(100, latency);
        expected = 100 * 10.0 / (8 * 0.8);
        check("ring_1g25_count", latency == 105 && near(count, expected, 1.0),
              $sformatf("latency=%0d count=%0d expected=%.3f", latency, count, expected));

        // count wrap
        ring_stop(1'b0);
        // Preset the Gray counter below the wrap. Nothing else writes it while
        // the ring is stopped.
        dut.u_gray.gray = binary_to_gray(16'd65530);
        repeat (6) @(negedge tester_clk);
        ring_start(0.3, 0.5);
        repeat (6) @(negedge tester_clk);
        measure(100, latency);
        check("count_wraps_mod_2_16", latency == 105 && near(count, expected, 1.0) &&
              dut.ring_gray < 16'd1000,
              $sformatf("count=%0d expected=%.3f gray_now=%h", count, expected, dut.ring_gray));

        // Ring stopped in the window. The count is the edges before the stop,
        // with 3 counts allowed for the synchroniser's shift.
        ring_running = 1'b0;
        #5;
        full_reset();
        ring_start(0.5, 1.1);
        enable_and_settle();
        window_len = 8'd100;
        fork
            measure(100, latency);
            begin
                repeat (31) @(negedge tester_clk);
                ring_stop(1'b1);
            end
        join
        expected = 30 * 10.0 / (8 * 1.6);
        check("ring_stopped_in_window", latency == 105 && done === 1'b1 && near(count, expected, 3.0),
              $sformatf("latency=%0d count=%0d about=%.2f", latency, count, expected));

        // test_en dropped mid-window
        ring_clk = 1'b0;
        ring_start(0.5, 1.1);
        repeat (6) @(negedge tester_clk);
        fork
            measure(60, latency);
            begin
                repeat (20) @(negedge tester_clk);
                test_en = 1'b0;
            end
        join
        check("test_en_dropped_mid_window", latency == 65 && done === 1'b1 &&
              !outputs_unknown(),
              $sformatf("latency=%0d count=%0d pass=%b", latency, count, pass));

        // start soon after test_en
        measure(0, latency);   // clears done
        @(negedge tester_clk);
        test_en = 1'b1;
        measure(50, latency);
        expected = 50 * 10.0 / (8 * 1.6);
        check("start_soon_after_test_en", latency == 55 && done === 1'b1 && count <= 16'(int'(expected) + 1),
              $sformatf("latency=%0d count=%0d full_window=%.2f", latency, count, expected));

        // slowest end, 1 MHz tester, 290 MHz ring
        tester_period = 1000.0;
        ring_running  = 1'b0;
        #5;
        full_reset();
        ring_start(1.2, 2.248);   // 3.448 ns
        enable_and_settle();
        measure(255, latency);
        expected = 255 * 1000.0 / (8 * 3.448);
        check("ring_290mhz_tester_1mhz_count", latency == 260 && near(count, expected, 1.0),
              $sformatf("latency=%0d count=%0d expected=%.3f", latency, count, expected));

        check("no_x_on_outputs_after_reset", unknown_samples == 0,
              $sformatf("unknown samples=%0d", unknown_samples));

        $display("controller_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    initial begin
        #5ms;
        $display("CHECK timeout FAIL simulation ran too long");
        $finish;
    end
endmodule
