// -----------------------------------------------------------------------------
// reset_tb.sv   unknown outputs of leeward_test after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;
    logic        test_en    = 1'b0;
    logic        tester_clk = 1'b0;
    logic        rst_n      = 1'b0;
    logic        start      = 1'b0;
    logic [7:0]  window_len = 8'd20;
    logic [15:0] limit_lo   = 16'd0;
    logic [15:0] limit_hi   = 16'hFFFF;
    wire         ring_clk;
    wire  [15:0] count;
    wire         pass;
    wire         done;

    // -------------------------------------------------------------------------
    // Controller and ring
    // -------------------------------------------------------------------------

    logic ring_alive = 1'b0;
    logic ring_stuck = 1'b0;
    real  ring_high  = 0.3;   // 1.25 GHz, the closure clock
    real  ring_low   = 0.5;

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

    bit tester_running = 1'b0;

    always begin
        if (tester_running) begin
            #5 tester_clk = 1'b1;
            #5 tester_clk = 1'b0;
        end else begin
            @(posedge tester_running);
        end
    end

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------
    // Every output is sampled at both tester edges once reset has been
    // asserted, and every 1 ns while the tester clock is stopped. An output
    // with any bit at x or z is one unknown output.

    string phase          = "";
    bit    watching       = 1'b0;
    int    samples        = 0;
    int    unknown        = 0;
    int    total_samples  = 0;
    int    total_unknown  = 0;
    int    phases         = 0;
    int    printed        = 0;

    function automatic int unknown_outputs();
        return ((^count) === 1'bx) + ((^pass) === 1'bx) + ((^done) === 1'bx);
    endfunction

    task automatic sample();
        int found;
        found = unknown_outputs();
        samples++;
        unknown += found;
        if (found > 0 && printed < 10) begin
            printed++;
            $display("UNKNOWN %s time=%0t count=%b pass=%b done=%b", phase, $time, count, pass, done);
        end
    endtask

    always @(tester_clk) begin
        if (watching) sample();
    end

    task automatic sample_stopped(input int steps);
        repeat (steps) begin
            #1;
            sample();
        end
    endtask

    task automatic phase_begin(input string name);
        phase    = name;
        samples  = 0;
        unknown  = 0;
        printed  = 0;
        watching = 1'b1;
    endtask

    task automatic phase_end();
        $display("PHASE %s samples=%0d unknown=%0d", phase, samples, unknown);
        total_samples += samples;
        total_unknown += unknown;
        phases++;
    endtask

    task automatic start_pulse();
        @(negedge tester_clk);
        start = 1'b1;
        @(negedge tester_clk);
        start = 1'b0;
    endtask

    // a measurement of window_len 20 that ends in done
    task automatic measure();
        start_pulse();
        repeat (30) @(negedge tester_clk);
    endtask

    // -------------------------------------------------------------------------
    // Phases
    // -------------------------------------------------------------------------

    initial begin
        // reset low from time 0, no clock
        phase_begin("power_on_clocks_stopped");
        sample_stopped(20);
        phase_end();

        // tester clock on in reset, then released with the ring dead
        phase_begin("power_on_tester_running");
        tester_running = 1'b1;
        repeat (5) @(negedge tester_clk);
        rst_n = 1'b1;
        repeat (5) @(negedge tester_clk);
        test_en = 1'b1;
        repeat (5) @(negedge tester_clk);
        measure();
        phase_end();

        // Reset in the window with both clocks running. rst_n falls and rises
        // off the tester edges.
        phase_begin("reset_clocks_running");
        ring_alive = 1'b1;
        repeat (5) @(negedge tester_clk);
        start_pulse();
        repeat (8) @(negedge tester_clk);
        #2.3 rst_n = 1'b0;
        repeat (4) @(negedge tester_clk);
        #1.7 rst_n = 1'b1;
        repeat (5) @(negedge tester_clk);
        measure();
        phase_end();

        // Reset in the window with both clocks stopped, released before the
        // clocks start again. The ring stops high.
        phase_begin("reset_clocks_stopped");
        start_pulse();
        repeat (8) @(negedge tester_clk);
        ring_stuck     = 1'b1;
        ring_alive     = 1'b0;
        tester_running = 1'b0;
        sample_stopped(10);
        rst_n = 1'b0;
        sample_stopped(20);
        rst_n = 1'b1;
        sample_stopped(20);
        tester_running = 1'b1;
        ring_alive     = 1'b1;
        repeat (5) @(negedge tester_clk);
        measure();
        phase_end();

        // tester clock stopped, ring running
        phase_begin("reset_tester_stopped");
        start_pulse();
        repeat (4) @(negedge tester_clk);
        tester_running = 1'b0;
        sample_stopped(5);
        rst_n = 1'b0;
        sample_stopped(20);
        rst_n = 1'b1;
        sample_stopped(20);
        tester_running = 1'b1;
        repeat (5) @(negedge tester_clk);
        measure();
        phase_end();

        // ring dead low, tester running
        phase_begin("reset_ring_stopped");
        ring_stuck = 1'b0;
        ring_alive = 1'b0;
        start_pulse();
        repeat (8) @(negedge tester_clk);
        rst_n = 1'b0;
        repeat (4) @(negedge tester_clk);
        rst_n = 1'b1;
        repeat (5) @(negedge tester_clk);
        measure();
        phase_end();

        // reset together with test_en, ring running
        phase_begin("reset_with_test_en");
        ring_alive = 1'b1;
        start_pulse();
        repeat (8) @(negedge tester_clk);
        rst_n   = 1'b0;
        test_en = 1'b0;
        repeat (4) @(negedge tester_clk);
        rst_n = 1'b1;
        @(negedge tester_clk);
        test_en = 1'b1;
        repeat (5) @(negedge tester_clk);
        measure();
        phase_end();

        $display("SUMMARY reset_tb phases=%0d samples=%0d unknown_outputs=%0d", phases, total_samples,
                 total_unknown);
        $finish;
    end

    initial begin
        #1ms;
        $display("TIMEOUT reset_tb at %0t", $time);
        $finish;
    end
endmodule
