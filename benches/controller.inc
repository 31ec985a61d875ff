* ------------------------------------------------------------------------------
* controller.inc   the leeward_test controller RTL in ngspice d_cosim (Icarus)
* ------------------------------------------------------------------------------
* Use:
*   .param vdd=1.2                           (VDDL; the benches already have it)
*   .include controller.inc
*   xctl ret test_en tester_clk rst_n start done pass
*   + c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vddl 0
*   + leeward_controller window_len=50 limit_lo=30 limit_hi=45
*
* Build first: `make rtl` writes build/rtl/leeward_cosim.vvp (rtl/rtl.mk), from
* rtl/*.sv and the bench-only wrapper rtl/sim/leeward_cosim.sv. The d_cosim
* model below names it as $ROOT/build/rtl/leeward_cosim.vvp: the sign-off tool
* puts the project root in place of $ROOT. For a hand run, copy this file and
* write the absolute path instead.
*
* Inputs (ret, test_en, tester_clk, rst_n, start) are analog nodes at VDDL
* levels. adc_bridge turns each into a logic level at one threshold, {vdd}/2,
* measured against the vss pin, 2 ps after the crossing. ret also sees cring
* (below), as a gate input would.
* Outputs (done, pass, c0..c15, c0 the least significant bit of count) are
* analog nodes driven by dac_bridge between 0 and {vdd}, 20 ps edges, {vdd}/2
* for an unknown logic value. They are ideal sources: save them and write them
* with wrdata as they are.
* vddl is not drawn on: the logic's supply current is not modelled here.
* {vdd} is the benches' global VDDL parameter; it is read, not redefined.
*
* window_len, limit_lo and limit_hi: instance parameters (0..255, 0..65535,
* 0..65535; defaults 50, 0, 65535). Each bit becomes a constant voltage source
* (0 or 1 V, bit = floor(value / 2^k) mod 2) through its own adc_bridge into
* d_cosim, so every instance, .alter or run can set them with no change to the
* compiled Verilog and no plusargs. They are static for the whole transient, as
* limit_lo and limit_hi are in the design; window_len is sampled when start
* rises.
*
* Controller timing (rtl/leeward_test.sv): E0 is the first tester_clk rising
* edge that sees start high (start is edge-triggered, ignored while busy).
* The window is window_len tester cycles from E0; count and pass are valid and
* done rises at E0 + window_len + 4 tester cycles, and done stays high until
* the next start or reset. count is ring/8 rising edges in the window, within
* 1. rst_n is released on tester_clk: let start rise on the third tester_clk
* edge after rst_n rises or later. After test_en rises the ring divider leaves
* reset on the second ring edge; a dead ring gives count 0, pass 0, done 1.
*
* Event timing: the d_cosim output delay and every bridge delay are set here
* explicitly (XSPICE defaults to 1 ns). Icarus runs in 1 ps ticks.
* ------------------------------------------------------------------------------

.subckt leeward_controller ret test_en tester_clk rst_n start done pass
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vddl vss
+ params: window_len=50 limit_lo=0 limit_hi=65535 cring=8f

* ring_clk input load on ret. The ring clock drives three flip-flop clock pins
* (the two-stage reset synchroniser and the first toggle flip-flop), about
* 2.8 fF each for sg13g2_dfrbp_1 in the typical Liberty view, or a clock-tree
* root buffer of the same order once the flow has placed one; 8 fF with a
* short wire. A bench may set cring on the instance.
cring ret vss {cring}

* ---- analog to digital: the five live inputs ----
aadc_in [%vd(ret vss) %vd(test_en vss) %vd(tester_clk vss) %vd(rst_n vss)
+ %vd(start vss)] [d_ring d_ten d_tclk d_rstn d_start] lt_adc_vddl
.model lt_adc_vddl adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=2p fall_delay=2p

* ---- constant inputs from the instance parameters (0 V or 1 V a bit) ----
vwl7 nwl7 0 {floor(window_len/128)-2*floor(window_len/256)}
vwl6 nwl6 0 {floor(window_len/64)-2*floor(window_len/128)}
vwl5 nwl5 0 {floor(window_len/32)-2*floor(window_len/64)}
vwl4 nwl4 0 {floor(window_len/16)-2*floor(window_len/32)}
vwl3 nwl3 0 {floor(window_len/8)-2*floor(window_len/16)}
vwl2 nwl2 0 {floor(window_len/4)-2*floor(window_len/8)}
vwl1 nwl1 0 {floor(window_len/2)-2*floor(window_len/4)}
vwl0 nwl0 0 {floor(window_len/1)-2*floor(window_len/2)}
vlo15 nlo15 0 {floor(limit_lo/32768)-2*floor(limit_lo/65536)}
vlo14 nlo14 0 {floor(limit_lo/16384)-2*floor(limit_lo/32768)}
vlo13 nlo13 0 {floor(limit_lo/8192)-2*floor(limit_lo/16384)}
vlo12 nlo12 0 {floor(limit_lo/4096)-2*floor(limit_lo/8192)}
vlo11 nlo11 0 {floor(limit_lo/2048)-2*floor(limit_lo/4096)}
vlo10 nlo10 0 {floor(limit_lo/1024)-2*floor(limit_lo/2048)}
vlo9 nlo9 0 {floor(limit_lo/512)-2*floor(limit_lo/1024)}
vlo8 nlo8 0 {floor(limit_lo/256)-2*floor(limit_lo/512)}
vlo7 nlo7 0 {floor(limit_lo/128)-2*floor(limit_lo/256)}
vlo6 nlo6 0 {floor(limit_lo/64)-2*floor(limit_lo/128)}
vlo5 nlo5 0 {floor(limit_lo/32)-2*floor(limit_lo/64)}
vlo4 nlo4 0 {floor(limit_lo/16)-2*floor(limit_lo/32)}
vlo3 nlo3 0 {floor(limit_lo/8)-2*floor(limit_lo/16)}
vlo2 nlo2 0 {floor(limit_lo/4)-2*floor(limit_lo/8)}
vlo1 nlo1 0 {floor(limit_lo/2)-2*floor(limit_lo/4)}
vlo0 nlo0 0 {floor(limit_lo/1)-2*floor(limit_lo/2)}
vhi15 nhi15 0 {floor(limit_hi/32768)-2*floor(limit_hi/65536)}
vhi14 nhi14 0 {floor(limit_hi/16384)-2*floor(limit_hi/32768)}
vhi13 nhi13 0 {floor(limit_hi/8192)-2*floor(limit_hi/16384)}
vhi12 nhi12 0 {floor(limit_hi/4096)-2*floor(limit_hi/8192)}
vhi11 nhi11 0 {floor(limit_hi/2048)-2*floor(limit_hi/4096)}
vhi10 nhi10 0 {floor(limit_hi/1024)-2*floor(limit_hi/2048)}
vhi9 nhi9 0 {floor(limit_hi/512)-2*floor(limit_hi/1024)}
vhi8 nhi8 0 {floor(limit_hi/256)-2*floor(limit_hi/512)}
vhi7 nhi7 0 {floor(limit_hi/128)-2*floor(limit_hi/256)}
vhi6 nhi6 0 {floor(limit_hi/64)-2*floor(limit_hi/128)}
vhi5 nhi5 0 {floor(limit_hi/32)-2*floor(limit_hi/64)}
vhi4 nhi4 0 {floor(limit_hi/16)-2*floor(limit_hi/32)}
vhi3 nhi3 0 {floor(limit_hi/8)-2*floor(limit_hi/16)}
vhi2 nhi2 0 {floor(limit_hi/4)-2*floor(limit_hi/8)}
vhi1 nhi1 0 {floor(limit_hi/2)-2*floor(limit_hi/4)}
vhi0 nhi0 0 {floor(limit_hi/1)-2*floor(limit_hi/2)}
aadc_const [nwl7 nwl6 nwl5 nwl4 nwl3 nwl2 nwl1 nwl0 nlo15 nlo14 nlo13 nlo12 nlo11 nlo10
+ nlo9 nlo8 nlo7 nlo6 nlo5 nlo4 nlo3 nlo2 nlo1 nlo0 nhi15 nhi14 nhi13 nhi12
+ nhi11 nhi10 nhi9 nhi8 nhi7 nhi6 nhi5 nhi4 nhi3 nhi2 nhi1 nhi0]
+ [d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0 d_lo15 d_lo14 d_lo13 d_lo12
+ d_lo11 d_lo10 d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi15 d_hi14 d_hi13 d_hi12 d_hi11 d_hi10 d_hi9 d_hi8 d_hi7 d_hi6 d_hi5
+ d_hi4 d_hi3 d_hi2 d_hi1 d_hi0] lt_adc_const
.model lt_adc_const adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* ---- the controller in Icarus ----
* Input vector order = the wrapper's ports: ctl[4:0], window_len[7:0],
* limits[31:0] = {limit_lo, limit_hi}, each most significant bit first.
* Output vector order = res[17:0] = {done, pass, count[15:0]}.
acosim [d_ring d_ten d_tclk d_rstn d_start d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1
+ d_wl0 d_lo15 d_lo14 d_lo13 d_lo12 d_lo11 d_lo10 d_lo9 d_lo8 d_lo7 d_lo6
+ d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0 d_hi15 d_hi14 d_hi13 d_hi12 d_hi11
+ d_hi10 d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0]
+ [d_done d_pass d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5
+ d_c4 d_c3 d_c2 d_c1 d_c0] lt_cosim
.model lt_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/leeward_cosim.vvp"] delay=2p queue_size=512

* ---- digital to analog: done, pass, count ----
adac_out [d_done d_pass d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5
+ d_c4 d_c3 d_c2 d_c1 d_c0]
+ [done pass c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] lt_dac_vddl
.model lt_dac_vddl dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p

.ends leeward_controller
