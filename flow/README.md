# Flow of the test controller

## 1 Design

The test controller `leeward_test` is taken from RTL to a routed layout by the stock OpenROAD flow (ORFS) on the
ihp-sg13g2 platform. `flow/run.sh` runs the flow in build/flow/ and then times the final database in OpenROAD once for
each standard-cell corner, with only that corner's Liberty loaded and with the parasitics extracted by the flow. The
figures of the sign-off bench `flow` are read from those reports by `leeward.flow_report`. The script exits non-zero
when a flow step fails or when a report or a section of one is missing or cannot be parsed.

The bench is run with `signoff sim signoff/leeward.toml flow --samples 0`, or by hand with `bash flow/run.sh`. It uses 2
threads, or FLOW_CORES when that is set, and the bench took 165 s in all (signoff sim on commit 4a4481a).

## 2 Settings

The settings of the flow are given in the table below.

| Setting            | Value                                                                    |
|--------------------|--------------------------------------------------------------------------|
| platform           | ihp-sg13g2, synthesis with read_slang and LT_KIT_CELLS defined           |
| corners            | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), both repaired by the flow |
| ring_clk           | 0.8 ns, high 0.426 ns, low 0.374 ns                                      |
| divided clocks     | ring_div2, ring_div4 and ring_div8 on the lt_clk_buf outputs             |
| tester_clk         | 10 ns, inputs and outputs 2 ns against it                                |
| derate             | 0.95 early, 1.05 late, at both corners                                   |
| core utilisation   | 35 %, placement density 0.60                                             |
| clock tree         | clusters of 8 sinks, buffers every 100 um                                |
| pins               | top and bottom edges only                                                |
| fill               | sg13g2_fill_1 and sg13g2_fill_2, no decap cells                          |

The ring clock is the shorter of 0.8 ns and the fastest ring period (1495.3 ps at ff, 1.32 V, 3.6 V and -20 C, ring
bench on commit 3950704), and it keeps that ring's duty cycle of 796.61 ps high and 698.71 ps low.

## 3 Timing exceptions

The constraints hold the exceptions listed below.

| Paths                                    | Exception                                       | Reason                                                                              |
|------------------------------------------|-------------------------------------------------|-------------------------------------------------------------------------------------|
| from rst_n and test_en                   | false path                                      | asynchronous inputs, released by the reset synchronisers                            |
| ring_div8 to tester_clk (Gray count)     | 6.4 ns max delay without clock latency, no hold | one bit changes at a time, through two flip-flops                                   |
| ring reset release to the divided clocks | no removal check                                | the divider is held in the same reset, so no divided edge comes on the release edge |

## 4 Results

The figures of the CI run on a clean clone of commit 59aaeae are given in the table below.

| Figure                          | Slow     | Fast     |
|---------------------------------|----------|----------|
| worst setup slack               | 0.282 ns | 0.587 ns |
| worst hold slack                | 0.265 ns | 0.110 ns |
| worst minimum pulse width slack | 0.141 ns | 0.294 ns |
| worst recovery or removal slack | 0.145 ns | 0.229 ns |

The die is 222.89 um by 222.89 um and holds 896 core cells (fill, tie and antenna cells not counted), and detailed routing ended with 0 violations.
The worst pulse width is the low phase of ring_clk at the reset synchroniser, and the worst recovery is the ring reset
release into the divider's first flip-flop.

## 5 Checks not run

LVS of the routed logic is not run and not claimed, because the flow's `make lvs` fails as installed (the platform
names no KLayout LVS deck). The layout is checked by the detailed router's own rule check only, and the kit's DRC deck
is not run on it.
