* ------------------------------------------------------------------------------
* function.sp   whole circuit: PRBS7 data, then the ring and its controller
* ------------------------------------------------------------------------------
* Data phase from 0 to 130 ns with test_en low. test_en rises at 135 ns, start
* is raised at 160 ns and the controller counts ring/8 over 25 tester cycles
* of 10 ns. The controller runs in Icarus through d_cosim.

.param vdd=1.2 vddh=3.3
.include ../circuits/leeward_drive.spice
.include source.inc
.include prbs7_1g0.inc
.include controller.inc

* supplies
Vddl  vddl  0 {vdd}
Vddh  vddh  0 {vddh}
Vcore vcore 0 {vdd}

* data, PRBS7 through the source inverter
Xpat stim 0 prbs7_1g0
Xsrc_d stim din vcore 0 data_source

* pre-emphasis turned on at 47.3 ns and off at 96.7 ns, in the middle of the
* data and at no fixed phase of it, then on again for the ring from 140 ns
Vemph_s emph_s 0 PWL(0 {vdd} 47.3n {vdd} 47.34n 0 96.7n 0 96.74n {vdd} 140n {vdd} 140.04n 0)
Xsrc_e emph_s emph_en vcore 0 data_source

* test mode from 135 ns
Vmode mode 0 PWL(0 {vdd} 135n {vdd} 135.04n 0)
Xsrc_m mode test_en vcore 0 data_source

* tester clock 100 MHz, reset released at 20 ns, start at 160 ns
Vclk clk 0 PWL(0 {vdd} 4.98n {vdd} 5.02n 0 9.98n 0 10n {vdd}) r=0
Xsrc_c clk tester_clk vcore 0 data_source
Vrst rst 0 PWL(0 {vdd} 20n {vdd} 20.04n 0)
Xsrc_r rst rst_n vcore 0 data_source
Vgo go 0 PWL(0 {vdd} 158n {vdd} 158.04n 0 178n 0 178.04n {vdd})
Xsrc_g go start vcore 0 data_source

* device under test and its controller
Xdut din test_en emph_en pad ret vddl vddh 0 leeward_drive
Cload pad 0 1p

* din starts high. The nodesets steer the operating point to that state,
* because the latch in the level shifter can leave it undecided.
.nodeset v(pad)={vddh} v(ret)={vdd} v(xdut.ls_p)={vddh} v(xdut.ls_n)=0
Xctl ret test_en tester_clk rst_n start done pass
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vcore 0
+ leeward_controller window_len=25 limit_lo=8 limit_hi=40

* tap enable inside the VDDH domain, read in the control block some 35 to 45 ns
* after each change of emph_en (a .meas line here would make ngspice -b run the
* transient a second time, with the co-simulation already spent)
Benable enable_pct 0 V='100*v(xdut.xemp.enh)/v(vddh)'

.save din pad ret enable_pct tester_clk start done pass c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
.tran 5p 470n 0 20p

.control
run
meas tran enable_on_pct  find v(enable_pct) at=90n
meas tran enable_off_pct find v(enable_pct) at=130n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(din) v(pad) v(ret) v(tester_clk) v(start) v(done) v(pass)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15)
.endc

.end
