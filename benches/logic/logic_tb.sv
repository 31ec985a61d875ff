// -----------------------------------------------------------------------------
// logic_tb.sv   self-checking bench of leeward_test
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;
    logic        test_en    = 1'b0;
    logic        tester_clk = 1'b0;
    logic        rst_n      = 1'b1;
    logic        start      = 1'b0;
    logic [7:0]  window_len = 8'd0;
    logic [15:0] limit_lo   = 16'd0;
    logic [15:0] limit_hi   = 16'hFFFF;
    wire         ring_clk;
    wire  [15:0] count;
    wire         pass;
    wire         done;

    // -------------------------------------------------------------------------
    // Ring figures
    // -------------------------------------------------------------------------
    // Phases of ret from the ring bench, signoff sim signoff/leeward.toml ring
    // --samples 0 with the options below. Icarus rounds each phase to 1 ps.
    //
    //   ring      options                          commit   period_ps  high_ps  low_ps
    //   typical   --corner tt --at temp=25         3950704  2113.0     1128.3   984.75
    //   slowest   --corner ss_hot --at temp=85     3950704  3202.5     1711.3   1491.2
    //   fastest   --corner ff_hot --at temp=-20    3950704  1495.3     796.61   698.71
    //
    // ss_hot at -20 C gave 2891.5 ps, so the slowest ring is the hot one. The
    // fastest is the ff crossing at 1.32 V and 3.6 V. The closure clock is the
    // flow's 0.8 ns ring clock.

    localparam real TT_HIGH      = 1.1283;
    localparam real TT_LOW       = 0.98475;
    localparam real SLOW_HIGH    = 1.7113;
    localparam real SLOW_LOW     = 1.4912;
    localparam real FAST_HIGH    = 0.79661;
    localparam real FAST_LOW     = 0.69871;
    localparam real CLOSURE_HIGH = 0.3;
    localparam real CLOSURE_LOW  = 0.5;

    // -------------------------------------------------------------------------
    // Controller and ring
    // -------------------------------------------------------------------------

    logic ring_alive = 1'b0;
    logic ring_stuck = 1'b0;
    real  ring_high  = 0.5;
    real  ring_low   = 1.1;

    ring_model ring (
        .test_en    (test_en),
        .alive      (ring_alive),
        .stuck_level(ring_stuck),
        .high_ns    (ring_high),
        .low_ns     (ring_low),
        .ret        (ring_clk)
    );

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
    // Tester clock
    // -------------------------------------------------------------------------

    real tester_period  = 10.0;   // ns
    bit  tester_running = 1'b0;

    always begin
        if (tester_running) begin
            #(tester_period / 2.0) tester_clk = 1'b1;
            #(tester_period / 2.0) tester_clk = 1'b0;
        end else begin
            @(posedge tester_running);
        end
    end

    // -------------------------------------------------------------------------
    // Reference count
    // -------------------------------------------------------------------------
    // ring_edges counts ring_clk rises while the ring side is out of reset, and
    // edge_log keeps its value at every rising tester edge, numbered from 1.

    localparam int LOG_SIZE = 1 << 18;

    wire ring_side_on = rst_n & test_en;
    int  ring_edges   = 0;
    int  tester_edges = 0;
    int  edge_log [LOG_SIZE];

    always @(posedge ring_clk or negedge ring_side_on) begin
        if (!ring_side_on) ring_edges <= 0;
        else               ring_edges <= ring_edges + 1;
    end

    always @(posedge tester_clk) begin
        tester_edges = tester_edges + 1;
        if (tester_edges < LOG_SIZE) edge_log[tester_edges] = ring_edges;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int checks          = 0;
    int failures        = 0;
    bit watch_unknown   = 1'b0;
    int unknown_samples = 0;

    // Test with (^v) rather than $isunknown, because Icarus 13 returned 1 for
    // a concatenation of nets with every bit 0.
    function automatic bit has_unknown(input logic [17:0] v);
        return (^v) === 1'bx;
    endfunction

    function automatic bit outputs_unknown();
        return has_unknown({count, pass, done});
    endfunction

    always @(tester_clk) begin
        if (watch_unknown && outputs_unknown()) unknown_samples++;
    end

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) failures++;
        $display("CHECK %s %s %s", name, ok ? "PASS" : "FAIL", detail);
    endtask

    function automatic bit limits_pass(input logic [15:0] value);
        return value >= limit_lo && value <= limit_hi;
    endfunction

    // distance modulo 2^16, because the count wraps
    function automatic bit count_near(input logic [15:0] got, input real reference, input real tolerance);
        real difference;
        difference = real'(got) - reference;
        while (difference >  32768.0) difference = difference - 65536.0;
        while (difference < -32768.0) difference = difference + 65536.0;
        if (difference < 0.0) difference = -difference;
        return difference <= tolerance;
    endfunction

    // -------------------------------------------------------------------------
    // Measurement
    // -------------------------------------------------------------------------
    // start rises on a falling tester edge, so E0 is the next rising edge and
    // done is seen high window_len + 5 falling edges after start. The latency
    // is -1 for a time-out and -2 for a done that did not fall at E0.
    //
    // Both window ends take the Gray count through two flip-flops and the
    // conversion register, so the reference is the ring edges between rising
    // tester edges E0 - 3 and E0 + window_len - 3, divided by 8.

    int  last_length    = 0;
    int  last_latency   = 0;
    int  last_e0        = 0;
    real last_reference = 0.0;

    task automatic measure(input int length);
        int edges;
        last_length = length;
        window_len  = length[7:0];
        @(negedge tester_clk);
        start        = 1'b1;
        last_e0      = tester_edges + 1;
        edges        = 0;
        last_latency = -1;
        while (last_latency == -1 && edges < length + 40) begin
            @(negedge tester_clk);
            start = 1'b0;
            edges++;
            if (edges == 1 && done !== 1'b0) last_latency = -2;
            else if (done === 1'b1)           last_latency = edges;
        end
        if (last_e0 > 3 && last_e0 + length < LOG_SIZE && last_latency > 0)
            last_reference = (edge_log[last_e0 + length - 3] - edge_log[last_e0 - 3]) / 8.0;
        else
            last_reference = -1.0e9;
    endtask

    // done on time, known outputs, pass from the limits, count within 1
    function automatic bit measured_ok();
        return last_latency == last_length + 5 && done === 1'b1 && !outputs_unknown() &&
               pass === limits_pass(count) && count_near(count, last_reference, 1.0);
    endfunction

    function automatic string measured();
        return $sformatf("window=%0d latency=%0d count=%0d reference=%.2f pass=%b lo=%0d hi=%0d",
                         last_length, last_latency, count, last_reference, pass, limit_lo, limit_hi);
    endfunction

    task automatic measure_case(input string name, input int length);
        measure(length);
        check(name, measured_ok(), measured());
    endtask

    // -------------------------------------------------------------------------
    // Ring and reset control
    // -------------------------------------------------------------------------

    task automatic ring_start(input real high_ns, input real low_ns);
        ring_high  = high_ns;
        ring_low   = low_ns;
        ring_alive = 1'b1;
    endtask

    task automatic ring_stop(input logic level);
        ring_stuck = level;
        ring_alive = 1'b0;
    endtask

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

    // a new ring and tester rate, from reset
    task automatic restart(input real tester_ns, input real high_ns, input real low_ns);
        ring_alive = 1'b0;
        full_reset();
        tester_period = tester_ns;
        @(negedge tester_clk);
        ring_start(high_ns, low_ns);
        enable_and_settle();
        limit_lo = 16'd0;
        limit_hi = 16'hFFFF;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    int reference_count;

    initial begin
        // reset, both clocks stopped
        #1 rst_n = 1'b0;
        #1;
        check("reset_no_x_clocks_stopped",
              !outputs_unknown() && count == 16'd0 && pass == 1'b0 && done == 1'b0,
              $sformatf("count=%h pass=%b done=%b", count, pass, done));

        // tester clock on, ring stopped
        tester_running = 1'b1;
        watch_unknown  = 1'b1;
        repeat (3) @(negedge tester_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge tester_clk);
        test_en = 1'b1;
        repeat (5) @(negedge tester_clk);
        check("reset_no_x_ring_stopped",
              !outputs_unknown() && count == 16'd0 && pass == 1'b0 && done == 1'b0,
              $sformatf("count=%h pass=%b done=%b", count, pass, done));

        // dead ring, low and high
        limit_lo = 16'd1;
        measure(20);
        check("ring_held_low", measured_ok() && count == 16'd0 && pass === 1'b0, measured());

        limit_lo = 16'd0;
        limit_hi = 16'd0;
        measure(3);
        check("limits_inclusive_at_zero", measured_ok() && count == 16'd0 && pass === 1'b1, measured());

        ring_stuck = 1'b1;
        limit_lo   = 16'd1;
        limit_hi   = 16'hFFFF;
        repeat (4) @(negedge tester_clk);
        measure(20);
        check("ring_held_high", measured_ok() && count == 16'd0 && pass === 1'b0, measured());
        ring_stuck = 1'b0;

        // 625 MHz, 31 % duty
        restart(10.0, 0.5, 1.1);
        measure(0);
        check("window_len_0", measured_ok() && count == 16'd0 && pass === 1'b1, measured());
        measure_case("ring_625mhz_count", 50);
        reference_count = count;
        measure_case("window_len_1", 1);

        // limits with a margin of 5
        limit_lo = 16'(reference_count + 5);
        limit_hi = 16'hFFFF;
        measure(50);
        check("pass_count_below_lo", measured_ok() && pass === 1'b0, measured());
        limit_lo = 16'd0;
        limit_hi = 16'(reference_count - 5);
        measure(50);
        check("pass_count_above_hi", measured_ok() && pass === 1'b0, measured());
        limit_lo = 16'(reference_count - 2);
        limit_hi = 16'(reference_count + 2);
        measure(50);
        check("pass_count_inside", measured_ok() && pass === 1'b1, measured());

        // Exact limits. An 800 MHz ring gives exactly one count per 10 ns
        // tester cycle and keeps its phase to the tester, so every window of
        // 50 gives the same count.
        restart(10.0, 0.6, 0.65);
        measure(50);
        check("ring_800mhz_count", measured_ok() && count == 16'd50, measured());
        reference_count = count;
        limit_lo = 16'(reference_count);
        limit_hi = 16'hFFFF;
        measure(50);
        check("limit_lo_equal_passes", measured_ok() && count == 16'(reference_count) && pass === 1'b1, measured());
        limit_lo = 16'd0;
        limit_hi = 16'(reference_count);
        measure(50);
        check("limit_hi_equal_passes", measured_ok() && count == 16'(reference_count) && pass === 1'b1, measured());
        limit_lo = 16'(reference_count + 1);
        limit_hi = 16'hFFFF;
        measure(50);
        check("limit_lo_one_above_fails", measured_ok() && count == 16'(reference_count) && pass === 1'b0, measured());
        limit_lo = 16'd0;
        limit_hi = 16'(reference_count - 1);
        measure(50);
        check("limit_hi_one_below_fails", measured_ok() && count == 16'(reference_count) && pass === 1'b0, measured());

        // ring bench figures, 100 MHz tester
        restart(10.0, TT_HIGH, TT_LOW);
        measure_case("ring_tt_count", 50);
        measure_case("window_len_255", 255);
        restart(10.0, SLOW_HIGH, SLOW_LOW);
        measure_case("ring_slowest_count", 50);
        measure_case("ring_slowest_window_len_1", 1);
        restart(10.0, FAST_HIGH, FAST_LOW);
        measure_case("ring_fastest_count", 50);
        measure_case("ring_fastest_window_len_1", 1);
        restart(10.0, CLOSURE_HIGH, CLOSURE_LOW);
        measure_case("ring_1g25_count", 100);

        // ring at 1/20 of the slowest rate
        restart(10.0, 20.0 * SLOW_HIGH, 20.0 * SLOW_LOW);
        measure_case("ring_1_20_window_len_1", 1);
        measure_case("ring_1_20_count", 50);
        measure_case("ring_1_20_window_len_255", 255);

        // Ring stopped in the window. The loop finishes its period and rests
        // at the level given.
        restart(10.0, 0.5, 1.1);
        fork
            measure_case("ring_stopped_in_window", 100);
            begin
                repeat (31) @(negedge tester_clk);
                ring_stop(1'b1);
            end
        join
        restart(10.0, FAST_HIGH, FAST_LOW);
        fork
            measure_case("ring_stopped_low_in_window", 100);
            begin
                repeat (47) @(negedge tester_clk);
                ring_stop(1'b0);
            end
        join

        // test_en dropped in the window clears the Gray counter
        restart(10.0, 0.5, 1.1);
        fork
            measure_case("test_en_dropped_mid_window", 60);
            begin
                repeat (20) @(negedge tester_clk);
                test_en = 1'b0;
            end
        join

        // start soon after test_en
        measure(0);
        @(negedge tester_clk);
        test_en = 1'b1;
        measure_case("start_soon_after_test_en", 50);

        test_en = 1'b0;
        measure(0);
        repeat (3) @(negedge tester_clk);
        fork
            measure_case("start_with_test_en", 50);
            begin
                @(negedge tester_clk);
                test_en = 1'b1;
            end
        join

        // a second start in the window is ignored
        restart(10.0, TT_HIGH, TT_LOW);
        fork
            measure_case("start_ignored_in_window", 80);
            begin
                repeat (20) @(negedge tester_clk);
                start = 1'b1;
                @(negedge tester_clk);
                start = 1'b0;
            end
        join

        // Count wrap. The ring runs at 1.25 GHz until the Gray counter is
        // about 80 counts below 2^16, and the window of 100 spans the wrap.
        restart(10.0, CLOSURE_HIGH, CLOSURE_LOW);
        while (ring_edges / 8 < 65536 - 80) @(negedge tester_clk);
        measure(100);
        check("count_wraps_mod_2_16",
              measured_ok() && edge_log[last_e0 - 3] / 8 < 65536 && edge_log[last_e0 + 97] / 8 >= 65536,
              measured());

        // 1 MHz tester, window of 255
        restart(1000.0, 1.2, 2.248);
        measure_case("ring_290mhz_tester_1mhz_count", 255);
        restart(1000.0, SLOW_HIGH, SLOW_LOW);
        measure_case("ring_slowest_tester_1mhz_count", 255);
        restart(1000.0, FAST_HIGH, FAST_LOW);
        measure_case("ring_fastest_tester_1mhz_count", 255);

        check("no_x_on_outputs_after_reset", unknown_samples == 0,
              $sformatf("unknown_samples=%0d", unknown_samples));

        $display("SUMMARY logic_tb checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin
        #20ms;
        $display("TIMEOUT logic_tb at %0t", $time);
        $finish;
    end
endmodule
