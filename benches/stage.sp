* ------------------------------------------------------------------------------
* stage.sp   output stage pad edges, driven by the level shifter, into 1 pF
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3
.include ../circuits/level_shifter.spice

* ------------------------------------------------------------------------------
* Input drivers
* ------------------------------------------------------------------------------
* Equal to the predriver's splitter inverter and last inverters (Xs, Xp), each
* fed through 50 ohm by a source with 40 ps edges. out_b is the complement that
* the level shifter's neutralizing capacitors take.

.subckt stage_driver in out out_b vddl vss
Rsrc in in_r 50
Xs_n out_b in_r vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=1
Xs_p out_b in_r vddl vddl sg13_lv_pmos w=8u   l=0.13u ng=2
Xd_n out   out_b vss  vss  sg13_lv_nmos w=2.4u l=0.3u  ng=1
Xd_p out   out_b vddl vddl sg13_lv_pmos w=20u  l=0.13u ng=4
.ends stage_driver

* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* stimulus, one bit per 2 ns; each driver inverts twice, so inp follows stim_n
Vstim_p stim_p 0 PWL(0 {vdd} 1.98n {vdd} 2.02n 0 3.98n 0 4.02n {vdd} 5.98n {vdd} 6.02n 0 7.98n 0 8.02n {vdd} 10n {vdd}) r=0
Vstim_n stim_n 0 PWL(0 0 1.98n 0 2.02n {vdd} 3.98n {vdd} 4.02n 0 5.98n 0 6.02n {vdd} 7.98n {vdd} 8.02n 0 10n 0) r=0
Xdrv_p stim_n inp inp_b vddl 0 stage_driver
Xdrv_n stim_p inn inn_b vddl 0 stage_driver

* level shifter, device under test and its load, with a sense source for the
* pad current
Xls inp inn inp_b inn_b out out_n vddh 0 level_shifter
Xdut out out_n pad vddh 0 p1 n1 gp output_stage
Vpad pad pad_c 0
Cpad pad_c 0 1p

.tran 2p 10n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Second edges, after the latch has settled from its operating point. Each pad
* edge starts from a rising shifter output (out for the rise, out_n for the fall).
* The peak currents are taken over both second edges.

.meas tran rise_s   trig v(pad) val={0.2*vddh} rise=2 targ v(pad) val={0.8*vddh} rise=2
.meas tran fall_s   trig v(pad) val={0.8*vddh} fall=2 targ v(pad) val={0.2*vddh} fall=2
.meas tran tplh_s   trig v(out)   val={vddh/2} rise=2 targ v(pad) val={vddh/2} rise=2
.meas tran tphl_s   trig v(out_n) val={vddh/2} rise=2 targ v(pad) val={vddh/2} fall=2
.meas tran ivddh_a  min i(Vddh) from=6n to=10n
.meas tran ipad_r_a max i(Vpad) from=6n to=10n
.meas tran ipad_f_a min i(Vpad) from=6n to=10n

.meas tran rise_ps     param='rise_s*1e12'
.meas tran fall_ps     param='fall_s*1e12'
.meas tran tplh_ps     param='tplh_s*1e12'
.meas tran tphl_ps     param='tphl_s*1e12'
.meas tran skew_ps     param='abs(tplh_s-tphl_s)*1e12'
.meas tran ivddh_ma    param='-ivddh_a*1e3'
.meas tran ipad_ma     param='max(ipad_r_a,-ipad_f_a)*1e3'

.end
