# Excerpt of the slow-corner constraints.sdc of flow/run.sh, without the port delays, loads and drives
###############################################################################
# Created by write_sdc
###############################################################################
current_design leeward_test
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ring_clk -period 0.8000 -waveform {0.0000 0.4259} [get_ports {ring_clk}]
set_propagated_clock [get_clocks {ring_clk}]
create_generated_clock -name ring_div2 -source [get_ports {ring_clk}] -divide_by 2 [get_pins {u_div.u_b0.u_cell/X}]
set_propagated_clock [get_clocks {ring_div2}]
create_generated_clock -name ring_div4 -source [get_pins {u_div.u_b0.u_cell/X}] -divide_by 2 [get_pins {u_div.u_b1.u_cell/X}]
set_propagated_clock [get_clocks {ring_div4}]
create_generated_clock -name ring_div8 -source [get_pins {u_div.u_b1.u_cell/X}] -divide_by 2 [get_pins {u_div.u_b2.u_cell/X}]
set_propagated_clock [get_clocks {ring_div8}]
create_clock -name tester_clk -period 10.0000 [get_ports {tester_clk}]
set_propagated_clock [get_clocks {tester_clk}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {ring_div8}]\
    -to [get_clocks {tester_clk}] 6.4000
set_false_path -hold\
    -from [get_cells {u_ring_rst.rst_out_n$_DFF_PN0_}]\
    -to [list [get_clocks {ring_div2}]\
           [get_clocks {ring_div4}]\
           [get_clocks {ring_div8}]]
set_false_path -hold\
    -from [get_clocks {ring_div8}]\
    -to [get_clocks {tester_clk}]
set_false_path\
    -from [list [get_ports {rst_n}]\
           [get_ports {test_en}]]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
