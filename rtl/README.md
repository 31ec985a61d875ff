# rtl/ — the leeward_test controller

Synthesisable SystemVerilog, one module a file. The top is `leeward_test`; `rtl/sim/` is for
benches only and is never read by Yosys or the flow.

| file | module | clock | what |
|------|--------|-------|------|
| leeward_test.sv | leeward_test | both | top: wiring of the blocks below |
| lt_reset_sync.sv | lt_reset_sync | ring_clk / tester_clk | two-flip-flop reset synchroniser, asserted at once, released on clk |
| lt_ring_div8.sv | lt_ring_div8 | ring_clk | ripple divide-by-8, three toggle flip-flops |
| lt_tff.sv | lt_tff | ring_clk, q0, q1 | toggle flip-flop with asynchronous clear |
| lt_gray_counter.sv | lt_gray_counter | ring/8 | free-running 16-bit Gray counter, Gray straight from flip-flops |
| lt_gray2bin.sv | lt_gray2bin | — | Gray to binary |
| lt_sync2.sv | lt_sync2 | tester_clk | two-flip-flop bus synchroniser (Gray count only) |
| lt_window.sv | lt_window | tester_clk | window, count, pass, done |
| sim/leeward_cosim.sv | leeward_cosim | — | d_cosim wrapper, one vector a port (bench only) |

Ring side: u_ring_rst (2 flops on ring_clk, cleared while `rst_n & test_en` is low), u_div
(3 toggle flops), u_gray (16 flops on ring/8). Nothing else runs on ring_clk.

## Timing at the ports
E0 is the first tester_clk rising edge that samples start high. start is edge-triggered and
ignored while a measurement runs.
- The window is window_len tester cycles: open at E0, close at E0 + window_len.
- count (= close - open, mod 2^16, in ring/8 edges) is registered on the close edge, pass on
  the next edge, and done rises at **E0 + window_len + 4** and stays high until the next start
  or reset; start clears done, count and pass at E0.
  window_len 0 gives count 0 and done at E0 + 4.
- Each end of the window sees the same synchroniser latency (2 flops + 1 conversion register),
  so the window length is exact; the count is within 1 of ring edges / 8 in the window.
- rst_n asserts at once; the tester side leaves reset on the 2nd tester_clk edge after rst_n
  rises, so start should rise on the 3rd edge or later. The ring side leaves reset on the
  2nd ring_clk edge after `rst_n & test_en` rises.
- A dead or stopped ring gives count 0 (pass 0 if limit_lo > 0); done never waits on the ring.
  Dropping test_en mid-window clears the Gray counter: done still rises on time, but count is
  then meaningless (the difference to 0), and pass follows the limits on it.

## Simulation notes
- Every file has `` `timescale 1ns / 1ps``. ivlng (d_cosim) steps Icarus in ticks of the
  simulation precision, so keep the precision at 1 ps.
- A reset held low from time 0 has no falling edge for `@(negedge rst_n)` to see (Icarus and
  ivlng set inputs before the processes start). lt_reset_sync has a `` `ifndef SYNTHESIS``
  initial block that applies that level at time 0, so outputs are known after reset even with
  ring_clk stopped. Yosys (read_slang defines SYNTHESIS) does not see it.
- Icarus 13 here: `$isunknown({count, pass, done})` on a concatenation of nets returned 1 with
  every bit 0. Test for unknowns with `(^v) === 1'bx` instead.
- In a d_cosim `.model` line ngspice reads any `name=value` as a parameter, even inside quotes,
  so sim_args cannot carry `+name=value` plusargs. window_len and the limits therefore enter
  as constant digital inputs (benches/controller.inc); the wrapper's only plusarg is
  `+vcd+FILE`.

## Build and checks (rtl/rtl.mk)
- `make rtl`: build/rtl/leeward_cosim.vvp for benches/controller.inc.
- `make rtl-test`: tests/test_controller.py (Icarus, tests/cases/controller_tb.sv, < 1 s).
- `make rtl-synth`: Yosys read_slang + synth, fails on a latch, cell count in build/rtl/synth.log.
