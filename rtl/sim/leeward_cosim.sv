// -----------------------------------------------------------------------------
// leeward_cosim.sv   d_cosim wrapper of leeward_test, bench only
// -----------------------------------------------------------------------------

// Keep the precision at 1 ps, because ivlng steps Icarus in ticks of it.
`timescale 1ns / 1ps
`default_nettype none

// ivlng maps the d_cosim vectors onto the ports in declaration order, each
// most significant bit first and at most 32 bits wide. Change the port list
// only together with benches/controller.inc.
module leeward_cosim (
    input  wire [4:0]  ctl,         // {ring_clk, test_en, tester_clk, rst_n, start}
    input  wire [7:0]  window_len,
    input  wire [31:0] limits,      // {limit_lo, limit_hi}
    output wire [17:0] res          // {done, pass, count[15:0]}
);
    wire [15:0] count;
    wire        pass;
    wire        done;

    leeward_test u_ctl (
        .ring_clk  (ctl[4]),
        .test_en   (ctl[3]),
        .tester_clk(ctl[2]),
        .rst_n     (ctl[1]),
        .start     (ctl[0]),
        .window_len(window_len),
        .limit_lo  (limits[31:16]),
        .limit_hi  (limits[15:0]),
        .count     (count),
        .pass      (pass),
        .done      (done)
    );

    assign res = {done, pass, count};

    // +vcd+FILE dumps the controller. The plusarg holds no "=", because
    // ngspice reads any name=value in a .model line as a parameter.
    string vcd_file;
    initial begin
        if ($value$plusargs("vcd+%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, leeward_cosim);
        end
    end
endmodule

`default_nettype wire
