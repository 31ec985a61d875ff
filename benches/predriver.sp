* ------------------------------------------------------------------------------
* predriver.sp   predriver delays into the level shifter
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3
.include ../circuits/level_shifter.spice
.include ../circuits/output_stage.spice
.include ../circuits/predriver.spice
.include source.inc

* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* stimulus 1001, inverted to 0110 by the source inverter, loopback held off
Vstim stim 0 PWL(0 {vdd} 0.98n {vdd} 1.02n 0 2.98n 0 3.02n {vdd} 4n {vdd}) r=0
Xsrc stim din vddl 0 data_source
Vten test_en 0 0
Vret ret 0 0

* device under test and the blocks it drives
Xdut din test_en ret inp inn inp_b inn_b vddl 0 predriver
Xls  inp inn inp_b inn_b ls_p ls_n vddh 0 level_shifter
Xout ls_p ls_n pad vddh 0 p1 n1 gp output_stage
Cload pad 0 1p

.nodeset v(pad)=0 v(ls_p)=0 v(ls_n)={vddh}

.tran 2p 4n

* The rising one of inp and inn turns a shifter pull-down on and starts each
* pad edge. The falling one is slow by design, so it is reported, not bounded.
.meas tran rise_p_s trig v(din) val={vdd/2} rise=1 targ v(inp) val={vdd/2} rise=1
.meas tran rise_n_s trig v(din) val={vdd/2} fall=1 targ v(inn) val={vdd/2} rise=1
.meas tran fall_p_s trig v(din) val={vdd/2} fall=1 targ v(inp) val={vdd/2} fall=1
.meas tran fall_n_s trig v(din) val={vdd/2} rise=1 targ v(inn) val={vdd/2} fall=1

.meas tran rise_delay_ps param='max(rise_p_s,rise_n_s)*1e12'
.meas tran fall_delay_ps param='max(fall_p_s,fall_n_s)*1e12'
.meas tran rise_skew_ps  param='abs(rise_p_s-rise_n_s)*1e12'

.end
