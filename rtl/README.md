# Test controller

## 1 Design

In test mode the driver and its return buffer close an inverting ring, and the ring output ret clocks the controller
`leeward_test` as ring_clk. The ring runs between 290 MHz and 1.25 GHz, and its duty cycle is not 50 %. The controller
counts the ring over a window of tester cycles and compares the count with two limits.

The ring side is kept small enough for 1.25 GHz and has no clock gate at the ring rate. A two-flip-flop reset
synchroniser on ring_clk releases a ripple divide-by-8 of three toggle flip-flops, and a free-running 16-bit Gray
counter runs on ring/8. Only the synchroniser and the first toggle flip-flop are clocked by ring_clk itself. The count
is held in Gray code straight from flip-flops, and at most one bit changes between two samples.

Each divider stage drives the next through `lt_clk_buf`. It is a plain wire in simulation, and a kit buffer
(sg13g2_buf_1) when LT_KIT_CELLS is defined, as the flow does. The divided clocks of the constraints are created on
these buffer outputs, because the clock tree builder fails on a generated clock at a register output.

The tester side runs on tester_clk (1 MHz to 100 MHz). The Gray count is brought in through two flip-flops, converted
to binary and registered. The window block samples it when the window opens and when it closes and registers the
difference as the count. The window, count, pass and done are all owned by the tester side, and done never waits on
the ring.

The RTL is synthesisable SystemVerilog with one module a file, and `leeward_test` is the top. The folder `rtl/sim/`
holds a wrapper for the ngspice benches, which is never read by Yosys or the flow. The modules are listed below.

| File                 | Module          | Clock                | Function                                     |
|----------------------|-----------------|----------------------|----------------------------------------------|
| leeward_test.sv      | leeward_test    | both                 | top, wiring of the blocks below              |
| lt_reset_sync.sv     | lt_reset_sync   | ring_clk, tester_clk | reset synchroniser, asserted at once         |
| lt_ring_div8.sv      | lt_ring_div8    | ring_clk             | ripple divide-by-8                           |
| lt_tff.sv            | lt_tff          | ring_clk, div2, div4 | toggle flip-flop with asynchronous clear     |
| lt_clk_buf.sv        | lt_clk_buf      | q0, q1, q2           | clock buffer after each divider stage        |
| lt_gray_counter.sv   | lt_gray_counter | ring/8               | free-running 16-bit Gray counter             |
| lt_gray2bin.sv       | lt_gray2bin     | none                 | Gray to binary conversion                    |
| lt_sync2.sv          | lt_sync2        | tester_clk           | two-flip-flop synchroniser of the Gray count |
| lt_window.sv         | lt_window       | tester_clk           | window, count, pass and done                 |
| sim/leeward_cosim.sv | leeward_cosim   | none                 | d_cosim wrapper, one vector a port           |

## 2 Ports

The ports of `leeward_test` are given in the table below.

| Port       | Direction | Width | Function                                                         |
|------------|-----------|-------|------------------------------------------------------------------|
| ring_clk   | input     | 1     | ring clock from ret                                              |
| test_en    | input     | 1     | ring side enable, low holds the ring side in reset               |
| tester_clk | input     | 1     | tester clock                                                     |
| rst_n      | input     | 1     | asynchronous reset of both sides, active low                     |
| start      | input     | 1     | a rising edge starts a measurement                               |
| window_len | input     | 8     | window length in tester cycles, sampled at E0                    |
| limit_lo   | input     | 16    | lowest passing count, static                                     |
| limit_hi   | input     | 16    | highest passing count, static                                    |
| count      | output    | 16    | ring/8 edges in the window, modulo 2^16                          |
| pass       | output    | 1     | high when limit_lo <= count <= limit_hi, both limits included    |
| done       | output    | 1     | high from the end of a measurement until the next start or reset |

## 3 Timing

Events are counted in rising tester_clk edges from E0, the first edge that samples start high. The table below gives
the events of one measurement.

| Edge                | Event                                                                        |
|---------------------|------------------------------------------------------------------------------|
| E0                  | the window opens and window_len is sampled, done, count and pass are cleared |
| E0 + window_len     | the window closes and count is registered                                    |
| E0 + window_len + 1 | pass is registered                                                           |
| E0 + window_len + 4 | done rises, count and pass are valid                                         |

A window_len of 0 opens and closes the window at E0, gives a count of 0 and raises done at E0 + 4. start is
edge-triggered and is ignored from E0 until done rises. Both ends of the window see the same synchroniser latency of
two flip-flops and the conversion register, so the window is exactly window_len tester cycles long. The count is
within 1 of the ring edges in the window divided by 8.

Both sides are reset at once and leave reset synchronously, as the table below gives.

| Side   | Reset input     | Released on                                  |
|--------|-----------------|----------------------------------------------|
| tester | rst_n           | the second tester_clk edge after rst_n rises |
| ring   | rst_n & test_en | the second ring_clk edge after both are high |

start must therefore be first seen high on the sixth tester_clk edge after rst_n rises or later, because the
synchroniser and the conversion register hold the ring's count only from the fifth edge. A start first seen high on
an earlier edge (held high through reset included) opens the window on the conversion register's reset value of 0, and
that first count is wrong.

A dead or stopped ring gives a count of 0, and pass is then low whenever limit_lo is above 0. Dropping test_en in the
window clears the Gray counter. done still rises on time, but the count is then the difference to 0 and pass follows
the limits on that value.

## 4 Co-simulation in ngspice

The benches include `benches/controller.inc`, which holds the subcircuit `leeward_controller`. It runs the compiled
controller in Icarus through a d_cosim instance (simulation="ivlng") and is placed as in the example below.

```
.param vdd=1.2
.include controller.inc
xctl ret test_en tester_clk rst_n start done pass
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vddl 0
+ leeward_controller window_len=50 limit_lo=30 limit_hi=45
```

The pins of the subcircuit are listed below. Every signal pin is an analog node at VDDL levels, and c0 is the least
significant bit of count.

| Pin                                    | Direction | Interface                                                     |
|----------------------------------------|-----------|---------------------------------------------------------------|
| ret, test_en, tester_clk, rst_n, start | input     | adc_bridge, threshold vdd/2 against vss, 2 ps delay           |
| done, pass, c0 to c15                  | output    | dac_bridge, 0 to vdd, 20 ps edges, vdd/2 for an unknown value |
| vddl                                   | supply    | draws no current                                              |
| vss                                    | ground    | reference of the input thresholds                             |

The parameter vdd is read from the including bench and is not redefined. The outputs are ideal sources and can be
saved and written with wrdata as they are. The instance parameters are listed below.

| Parameter  | Range      | Default | Use                            |
|------------|------------|---------|--------------------------------|
| window_len | 0 to 255   | 50      | window length in tester cycles |
| limit_lo   | 0 to 65535 | 0       | lowest passing count           |
| limit_hi   | 0 to 65535 | 65535   | highest passing count          |
| cring      | any        | 8 fF    | ring_clk input load on ret     |

ngspice reads any name=value in a d_cosim `.model` line as a parameter, even inside quotes, so the simulator arguments
cannot carry plusargs with values. Every bit of window_len, limit_lo and limit_hi is therefore a constant source of 0
V or 1 V that enters d_cosim through its own adc_bridge. Every instance, `.alter` or run can set them without a
rebuild. They are static for the whole transient, and window_len is sampled when start rises.

ivlng maps the d_cosim input vector onto the input ports of `leeward_cosim` in declaration order, each port most
significant bit first, and then the output vector onto the output ports. No port may be wider than 32 bits. The
vectors are built as the table below gives.

| Vector | Wrapper port    | Bits                                                          |
|--------|-----------------|---------------------------------------------------------------|
| input  | ctl[4:0]        | ring_clk, test_en, tester_clk, rst_n, start                   |
| input  | window_len[7:0] | window_len[7] to window_len[0]                                |
| input  | limits[31:0]    | limit_lo[15] to limit_lo[0], then limit_hi[15] to limit_hi[0] |
| output | res[17:0]       | done, pass, count[15] to count[0]                             |

The model names the image as `$ROOT/build/rtl/leeward_cosim.vvp`, and the sign-off tool puts the project root in place
of `$ROOT`. A hand run needs a copy of the include with the absolute path. The plusarg `+vcd+FILE`, added to the
simulator arguments after the image, dumps the controller to FILE.

## 5 Simulation notes

Every file has `` `timescale 1ns / 1ps``. The precision must stay at 1 ps because ivlng steps Icarus in ticks of it.

A reset held low from time 0 has no falling edge for `@(negedge rst_n)`, because Icarus and ivlng set the inputs
before the processes start. lt_reset_sync therefore has an initial block under `` `ifndef SYNTHESIS`` that applies
that level at time 0, and the outputs are known after reset even with ring_clk stopped. Yosys defines SYNTHESIS in
read_slang and does not see the block.

With Icarus 13, `$isunknown({count, pass, done})` on a concatenation of nets returned 1 with every bit at 0. The bench
tests for unknown values with `(^v) === 1'bx` instead.

## 6 Build and checks

The targets of `rtl/rtl.mk` are run from the repository root through the top Makefile and are listed below.

| Target    | Result                                                                                          |
|-----------|-------------------------------------------------------------------------------------------------|
| rtl       | build/rtl/leeward_cosim.vvp for benches/controller.inc                                          |
| logic     | the logic bench and reset test of benches/logic/ in Icarus, figures as the sign-off bench prints |
| rtl-synth | Yosys read_slang and synth of rtl/*.sv, fails on any latch, cell count in build/rtl/synth.log   |
