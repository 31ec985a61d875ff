// -----------------------------------------------------------------------------
// leeward_cosim: bench-only wrapper of leeward_test for ngspice d_cosim
// (simulation="ivlng"). Not part of the design: Yosys and the flow read
// rtl/*.sv only, never rtl/sim/.
//
// ivlng maps the d_cosim instance's input vector onto this module's input ports
// in declaration order, each port most significant bit first, then the output
// vector onto the output ports the same way. Every port is 32 bits or fewer
// (ivlng keeps one 32-bit word a port). So the d_cosim input vector is
//   [ ring_clk test_en tester_clk rst_n start            (ctl[4:0])
//     window_len[7] ... window_len[0]                    (window_len[7:0])
//     limit_lo[15] ... limit_lo[0]  limit_hi[15] ... limit_hi[0]   (limits) ]
// and the output vector is
//   [ done pass count[15] ... count[0] ]                 (res[17:0])
// benches/controller.inc holds that mapping; change both together.
//
// The time unit sets ivlng's step: it advances Icarus in ticks of the
// simulation precision, so keep 1 ps here (a ring edge every 0.4 ns).
//
// Plusarg for hand runs: +vcd+FILE dumps the controller to FILE (add it to the
// d_cosim sim_args after the .vvp path). No "=" in it: ngspice takes any
// "name=value" in a .model line for a parameter, even inside quotes.
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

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

    string vcd_file;
    initial begin
        if ($value$plusargs("vcd+%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, leeward_cosim);
        end
    end
endmodule

`default_nettype wire
