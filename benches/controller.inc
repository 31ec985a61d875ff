* ------------------------------------------------------------------------------
* controller.inc   leeward_test controller in ngspice d_cosim
* ------------------------------------------------------------------------------

* Set every bridge and the d_cosim delay explicitly, because XSPICE defaults to
* 1 ns. vdd is the global VDDL parameter of the including bench, and vddl
* draws no current because the logic supply is not modelled.
.subckt leeward_controller ret test_en tester_clk rst_n start done pass
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vddl vss
+ params: window_len=50 limit_lo=0 limit_hi=65535 cring=8f

* ring_clk load on ret. The default 8 fF stands for three flip-flop clock pins
* (about 2.8 fF each for sg13g2_dfrbp_1, typical Liberty view) and a short wire.
cring ret vss {cring}

* live inputs, threshold vdd/2
aadc_in [%vd(ret vss) %vd(test_en vss) %vd(tester_clk vss) %vd(rst_n vss)
+ %vd(start vss)] [d_ring d_ten d_tclk d_rstn d_start] lt_adc_vddl
.model lt_adc_vddl adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=2p fall_delay=2p

* constant window_len and limits
vwl7  nwl7  0 {floor(window_len/128)-2*floor(window_len/256)}
vwl6  nwl6  0 {floor(window_len/64)-2*floor(window_len/128)}
vwl5  nwl5  0 {floor(window_len/32)-2*floor(window_len/64)}
vwl4  nwl4  0 {floor(window_len/16)-2*floor(window_len/32)}
vwl3  nwl3  0 {floor(window_len/8)-2*floor(window_len/16)}
vwl2  nwl2  0 {floor(window_len/4)-2*floor(window_len/8)}
vwl1  nwl1  0 {floor(window_len/2)-2*floor(window_len/4)}
vwl0  nwl0  0 {floor(window_len/1)-2*floor(window_len/2)}
vlo15 nlo15 0 {floor(limit_lo/32768)-2*floor(limit_lo/65536)}
vlo14 nlo14 0 {floor(limit_lo/16384)-2*floor(limit_lo/32768)}
vlo13 nlo13 0 {floor(limit_lo/8192)-2*floor(limit_lo/16384)}
vlo12 nlo12 0 {floor(limit_lo/4096)-2*floor(limit_lo/8192)}
vlo11 nlo11 0 {floor(limit_lo/2048)-2*floor(limit_lo/4096)}
vlo10 nlo10 0 {floor(limit_lo/1024)-2*floor(limit_lo/2048)}
vlo9  nlo9  0 {floor(limit_lo/512)-2*floor(limit_lo/1024)}
vlo8  nlo8  0 {floor(limit_lo/256)-2*floor(limit_lo/512)}
vlo7  nlo7  0 {floor(limit_lo/128)-2*floor(limit_lo/256)}
vlo6  nlo6  0 {floor(limit_lo/64)-2*floor(limit_lo/128)}
vlo5  nlo5  0 {floor(limit_lo/32)-2*floor(limit_lo/64)}
vlo4  nlo4  0 {floor(limit_lo/16)-2*floor(limit_lo/32)}
vlo3  nlo3  0 {floor(limit_lo/8)-2*floor(limit_lo/16)}
vlo2  nlo2  0 {floor(limit_lo/4)-2*floor(limit_lo/8)}
vlo1  nlo1  0 {floor(limit_lo/2)-2*floor(limit_lo/4)}
vlo0  nlo0  0 {floor(limit_lo/1)-2*floor(limit_lo/2)}
vhi15 nhi15 0 {floor(limit_hi/32768)-2*floor(limit_hi/65536)}
vhi14 nhi14 0 {floor(limit_hi/16384)-2*floor(limit_hi/32768)}
vhi13 nhi13 0 {floor(limit_hi/8192)-2*floor(limit_hi/16384)}
vhi12 nhi12 0 {floor(limit_hi/4096)-2*floor(limit_hi/8192)}
vhi11 nhi11 0 {floor(limit_hi/2048)-2*floor(limit_hi/4096)}
vhi10 nhi10 0 {floor(limit_hi/1024)-2*floor(limit_hi/2048)}
vhi9  nhi9  0 {floor(limit_hi/512)-2*floor(limit_hi/1024)}
vhi8  nhi8  0 {floor(limit_hi/256)-2*floor(limit_hi/512)}
vhi7  nhi7  0 {floor(limit_hi/128)-2*floor(limit_hi/256)}
vhi6  nhi6  0 {floor(limit_hi/64)-2*floor(limit_hi/128)}
vhi5  nhi5  0 {floor(limit_hi/32)-2*floor(limit_hi/64)}
vhi4  nhi4  0 {floor(limit_hi/16)-2*floor(limit_hi/32)}
vhi3  nhi3  0 {floor(limit_hi/8)-2*floor(limit_hi/16)}
vhi2  nhi2  0 {floor(limit_hi/4)-2*floor(limit_hi/8)}
vhi1  nhi1  0 {floor(limit_hi/2)-2*floor(limit_hi/4)}
vhi0  nhi0  0 {floor(limit_hi/1)-2*floor(limit_hi/2)}
aadc_const [nwl7 nwl6 nwl5 nwl4 nwl3 nwl2 nwl1 nwl0 nlo15 nlo14 nlo13 nlo12 nlo11 nlo10
+ nlo9 nlo8 nlo7 nlo6 nlo5 nlo4 nlo3 nlo2 nlo1 nlo0 nhi15 nhi14 nhi13 nhi12
+ nhi11 nhi10 nhi9 nhi8 nhi7 nhi6 nhi5 nhi4 nhi3 nhi2 nhi1 nhi0]
+ [d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0 d_lo15 d_lo14 d_lo13 d_lo12
+ d_lo11 d_lo10 d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi15 d_hi14 d_hi13 d_hi12 d_hi11 d_hi10 d_hi9 d_hi8 d_hi7 d_hi6 d_hi5
+ d_hi4 d_hi3 d_hi2 d_hi1 d_hi0] lt_adc_const
.model lt_adc_const adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* Keep both vectors in the port order of rtl/sim/leeward_cosim.sv, each port
* most significant bit first. The sign-off tool puts the project root in place
* of $ROOT, so a hand run needs a copy of this file with the absolute path.
acosim [d_ring d_ten d_tclk d_rstn d_start d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1
+ d_wl0 d_lo15 d_lo14 d_lo13 d_lo12 d_lo11 d_lo10 d_lo9 d_lo8 d_lo7 d_lo6
+ d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0 d_hi15 d_hi14 d_hi13 d_hi12 d_hi11
+ d_hi10 d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0]
+ [d_done d_pass d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5
+ d_c4 d_c3 d_c2 d_c1 d_c0] lt_cosim
.model lt_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/leeward_cosim.vvp"] delay=2p queue_size=512

* outputs done, pass and count
adac_out [d_done d_pass d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5
+ d_c4 d_c3 d_c2 d_c1 d_c0]
+ [done pass c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] lt_dac_vddl
.model lt_dac_vddl dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=20p t_fall=20p

.ends leeward_controller
