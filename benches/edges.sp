* ------------------------------------------------------------------------------
* edges.sp   pad edges and delay, 0110 at 1 Gb/s into 1 pF
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3 emph=0
.include ../circuits/leeward_drive.spice
.include source.inc

* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* stimulus 1001, inverted to 0110 by the source inverter
Vstim stim 0 PWL(0 {vdd} 0.98n {vdd} 1.02n 0 2.98n 0 3.02n {vdd} 4n {vdd}) r=0
Xsrc stim din vddl 0 data_source
Vten test_en 0 0
Vemph emph_en 0 {emph*vdd}

* device under test
Xdut din test_en emph_en pad ret vddl vddh 0 leeward_drive
Cload pad 0 1p

* din starts low. The nodesets steer the operating point to that state,
* because the latch in the level shifter can leave it undecided.
.nodeset v(pad)=0 v(ret)=0 v(xdut.ls_p)=0 v(xdut.ls_n)={vddh}
Xret ret vddl 0 ring_load

.tran 2p 10n

* pad edges
.meas tran rise_s trig v(pad) val={0.2*vddh} rise=2 targ v(pad) val={0.8*vddh} rise=2
.meas tran fall_s trig v(pad) val={0.8*vddh} fall=2 targ v(pad) val={0.2*vddh} fall=2

* din to pad
.meas tran tplh_s trig v(din) val={vdd/2} rise=2 targ v(pad) val={vddh/2} rise=2
.meas tran tphl_s trig v(din) val={vdd/2} fall=2 targ v(pad) val={vddh/2} fall=2

* segments, din to shifter inputs, shifter, chain to pad
.meas tran pre_r_s trig v(din) val={vdd/2} rise=2 targ v(xdut.inn) val={vdd/2} fall=2
.meas tran pre_f_s trig v(din) val={vdd/2} fall=2 targ v(xdut.inn) val={vdd/2} rise=2
.meas tran ls_r_s  trig v(xdut.inn) val={vdd/2} fall=2 targ v(xdut.ls_p) val={vddh/2} rise=2
.meas tran ls_f_s  trig v(xdut.inn) val={vdd/2} rise=2 targ v(xdut.ls_n) val={vddh/2} rise=2
.meas tran lsh_s   trig v(xdut.inp) val={vdd/2} rise=2 targ v(xdut.ls_p) val={vddh/2} rise=2
.meas tran lsl_s   trig v(xdut.inp) val={vdd/2} fall=2 targ v(xdut.ls_p) val={vddh/2} fall=2
.meas tran out_r_s trig v(xdut.ls_p) val={vddh/2} rise=2 targ v(pad) val={vddh/2} rise=2
.meas tran out_f_s trig v(xdut.ls_n) val={vddh/2} rise=2 targ v(pad) val={vddh/2} fall=2

.meas tran rise_ps  param='rise_s*1e12'
.meas tran fall_ps  param='fall_s*1e12'
.meas tran tplh_ps  param='tplh_s*1e12'
.meas tran tphl_ps  param='tphl_s*1e12'
.meas tran tpd_ps   param='max(tplh_s,tphl_s)*1e12'
.meas tran pre_ps   param='max(pre_r_s,pre_f_s)*1e12'
.meas tran shift_ps param='max(ls_r_s,ls_f_s)*1e12'
.meas tran chain_ps param='max(out_r_s,out_f_s)*1e12'
.meas tran skew_ps  param='abs(tplh_s-tphl_s)*1e12'
.meas tran shift_tplh_ps param='lsh_s*1e12'
.meas tran shift_tphl_ps param='lsl_s*1e12'

* VDDH charge through the second pad fall
.meas tran qh_fall integ i(Vddh) from=7n to=8.8n
.meas tran vddh_fall_pc param='-qh_fall*1e12'

* pad to ret
.meas tran ret_r_s trig v(pad) val={vddh/2} rise=2 targ v(ret) val={vdd/2} rise=2
.meas tran ret_f_s trig v(pad) val={vddh/2} fall=2 targ v(ret) val={vdd/2} fall=2
.meas tran ret_rise_ps param='ret_r_s*1e12'
.meas tran ret_fall_ps param='ret_f_s*1e12'

.end
