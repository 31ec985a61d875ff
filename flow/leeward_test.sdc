# ------------------------------------------------------------------------------
# leeward_test.sdc   timing constraints of the test controller
# ------------------------------------------------------------------------------

current_design leeward_test

# ------------------------------------------------------------------------------
# Ring clock
# ------------------------------------------------------------------------------
# 0.8 ns is shorter than the fastest ring (1495.3 ps at ff, 1.32 V, 3.6 V and
# -20 C), and it keeps that ring's duty cycle (796.61 ps high, 698.71 ps low),
# so the low phase is the short one.

set ring_high [expr {0.8 * 796.61 / 1495.3}]

create_clock -name ring_clk -period 0.8 -waveform [list 0 $ring_high] [get_ports ring_clk]

# Each divided clock starts at the kit buffer after its toggle flip-flop,
# because one on a register output stops the clock tree builder.
create_generated_clock -name ring_div2 -source [get_ports ring_clk] -divide_by 2 \
    [get_pins u_div.u_b0.u_cell/X]
create_generated_clock -name ring_div4 -source [get_pins u_div.u_b0.u_cell/X] -divide_by 2 \
    [get_pins u_div.u_b1.u_cell/X]
create_generated_clock -name ring_div8 -source [get_pins u_div.u_b1.u_cell/X] -divide_by 2 \
    [get_pins u_div.u_b2.u_cell/X]

# ------------------------------------------------------------------------------
# Tester clock
# ------------------------------------------------------------------------------

create_clock -name tester_clk -period 10.0 [get_ports tester_clk]

set tester_inputs [get_ports {start window_len[*] limit_lo[*] limit_hi[*]}]

set_input_delay  2.0 -clock tester_clk $tester_inputs
set_output_delay 2.0 -clock tester_clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# rst_n and test_en are asynchronous. They only clear the reset synchronisers,
# which release on their own clocks.
set_false_path -from [get_ports {rst_n test_en}]

# The Gray count crosses to the tester through two flip-flops and changes one
# bit at a time. Its delay is held to one ring/8 period at 1.25 GHz, without
# clock latency, so that the sampled word is never more than one count off.
# Hold is not checked across the two unrelated clocks.
set_max_delay 6.4 -ignore_clock_latency -from [get_clocks ring_div8] -to [get_clocks tester_clk]
set_false_path -hold -from [get_clocks ring_div8] -to [get_clocks tester_clk]

# The ring reset clears the divider together with the Gray counter, so no
# divided clock edge can arrive on the release edge. The first one follows a
# ring period later and is timed by recovery. Removal into the divided clocks
# is therefore not checked.
set_false_path -hold -from [get_cells u_ring_rst.rst_out_n*] \
    -to [get_clocks {ring_div2 ring_div4 ring_div8}]
