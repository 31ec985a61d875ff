* ------------------------------------------------------------------------------
* shifter.sp   level shifter delays into the output stage and 1 pF
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3
.include ../circuits/output_stage.spice

* ------------------------------------------------------------------------------
* Input drivers
* ------------------------------------------------------------------------------
* Equal to the predriver's splitter inverter and last inverters (Xs, Xp), each
* fed through 50 ohm by a source with 40 ps edges. out_b is the complement that
* the level shifter's neutralizing capacitors take.

.subckt shifter_driver in out out_b vddl vss
Rsrc in in_r 50
Xs_n out_b in_r vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=1
Xs_p out_b in_r vddl vddl sg13_lv_pmos w=8u   l=0.13u ng=2
Xd_n out   out_b vss  vss  sg13_lv_nmos w=2.4u l=0.3u  ng=1
Xd_p out   out_b vddl vddl sg13_lv_pmos w=20u  l=0.13u ng=4
.ends shifter_driver

* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* stimulus, one bit per 2 ns; each driver inverts twice, so inp follows stim_n
Vstim_p stim_p 0 PWL(0 {vdd} 1.98n {vdd} 2.02n 0 3.98n 0 4.02n {vdd} 5.98n {vdd} 6.02n 0 7.98n 0 8.02n {vdd} 10n {vdd}) r=0
Vstim_n stim_n 0 PWL(0 0 1.98n 0 2.02n {vdd} 3.98n {vdd} 4.02n 0 5.98n 0 6.02n {vdd} 7.98n {vdd} 8.02n 0 10n 0) r=0
Xdrv_p stim_n inp inp_b vddl 0 shifter_driver
Xdrv_n stim_p inn inn_b vddl 0 shifter_driver

* device under test and its real load
Xdut inp inn inp_b inn_b out out_n vddh 0 level_shifter
Xout out out_n pad vddh 0 p1 n1 gp output_stage
Cpad pad 0 1p

.tran 2p 10n

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Second edges, after the latch has settled from its operating point.

.meas tran tplh_s   trig v(inp) val={vdd/2} rise=2 targ v(out)   val={vddh/2} rise=2
.meas tran tphl_s   trig v(inp) val={vdd/2} fall=2 targ v(out)   val={vddh/2} fall=2
.meas tran tplh_n_s trig v(inn) val={vdd/2} rise=2 targ v(out_n) val={vddh/2} rise=2

.meas tran tplh_ps   param='tplh_s*1e12'
.meas tran tphl_ps   param='tphl_s*1e12'
.meas tran tplh_n_ps param='tplh_n_s*1e12'

.end
