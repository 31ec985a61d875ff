* ------------------------------------------------------------------------------
* dcd.sp   duty-cycle distortion, 1010 at 1 Gb/s into 1 pF
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3 emph=0
.include ../circuits/leeward_drive.spice
.include source.inc

* supplies
Vddl  vddl  0 {vdd}
Vddh  vddh  0 {vddh}
Vcore vcore 0 {vdd}

* stimulus 0101 with equal 40 ps edges, inverted to 1010 by the source inverter
Vstim stim 0 PWL(0 0 0.48n 0 0.52n {vdd} 1.48n {vdd} 1.52n 0 2n 0) r=0
Xsrc stim din vcore 0 data_source
Vten test_en 0 0
Vemph emph_en 0 {emph*vdd}

* device under test
Xdut din test_en emph_en pad ret vddl vddh 0 leeward_drive
Cload pad 0 1p

* din starts high. The nodesets steer the operating point to that state,
* because the latch in the level shifter can leave it undecided.
.nodeset v(pad)={vddh} v(ret)={vdd} v(xdut.ls_p)={vddh} v(xdut.ls_n)=0
Xret ret vcore 0 ring_load

.tran 2p 12n 0 5p

* fifth cycle, pad falls first
.meas tran tf4 when v(pad)={vddh/2} fall=4
.meas tran tr4 when v(pad)={vddh/2} rise=4
.meas tran tf5 when v(pad)={vddh/2} fall=5
.meas tran df4 when v(din)={vdd/2} fall=4
.meas tran dr4 when v(din)={vdd/2} rise=4

.meas tran dcd_ps  param='abs((tf5-tr4)-(tr4-tf4))/2*1e12'
.meas tran tplh_ps param='(tr4-dr4)*1e12'
.meas tran tphl_ps param='(tf4-df4)*1e12'

* final gates, both below 0.5 V of drive between the edges. With the tap, the
* first device of a side to turn on and the last to turn off count, so each
* edge is taken after its din edge (6.5 ns falls, 7.5 ns rises) and not by count.
Bpmin pmin 0 V='min(v(xdut.gp),v(xdut.xemp.gtp))'
Bnmax nmax 0 V='max(v(xdut.xout.gn),v(xdut.xemp.gtn))'
.meas tran poff_f when v(pmin)={vddh-0.5} rise=1 from=6.5n
.meas tran non_f  when v(nmax)=0.5 rise=1 from=6.5n
.meas tran noff_r when v(nmax)=0.5 fall=1 from=7.5n
.meas tran pon_r  when v(pmin)={vddh-0.5} fall=1 from=7.5n
.meas tran dead_fall_ps param='(non_f-poff_f)*1e12'
.meas tran dead_rise_ps param='(pon_r-noff_r)*1e12'
.meas tran dead_ps      param='min(non_f-poff_f,pon_r-noff_r)*1e12'
.meas tran skew_ps      param='abs((tr4-dr4)-(tf4-df4))*1e12'

* sg13_hv nodes beyond the rails
Btapmax tapmax 0 V='max(max(max(v(xdut.xemp.gtp),v(xdut.xemp.gtn)),max(v(xdut.xemp.fn),v(xdut.xemp.fp))),max(max(v(xdut.xemp.fpb),v(xdut.xemp.pad_p)),max(v(xdut.xemp.pad_n),v(xdut.xemp.pad_h))))'
Btapmin tapmin 0 V='min(min(min(v(xdut.xemp.gtp),v(xdut.xemp.gtn)),min(v(xdut.xemp.fn),v(xdut.xemp.fp))),min(min(v(xdut.xemp.fpb),v(xdut.xemp.pad_p)),min(v(xdut.xemp.pad_n),v(xdut.xemp.pad_h))))'
Bexc exc 0 V='max(max(max(max(max(v(xdut.ls_p),v(xdut.ls_n)),max(v(xdut.xls.mid),v(xdut.xls.mid_n))),max(max(v(xdut.p1),v(xdut.xout.p2)),max(v(xdut.gp),v(xdut.n1)))),max(max(v(xdut.xout.gn),v(pad)),v(tapmax)))-v(vddh),
+ -min(min(min(min(v(xdut.ls_p),v(xdut.ls_n)),min(v(xdut.xls.mid),v(xdut.xls.mid_n))),min(min(v(xdut.p1),v(xdut.xout.p2)),min(v(xdut.gp),v(xdut.n1)))),min(min(min(v(xdut.xout.gn),v(pad)),v(xdut.xret.rb)),v(tapmin))))'

* largest voltage between two terminals of one sg13_hv device: the keepers and
* pull-downs (out against out_n, gate-drain), the limiters (drain-source,
* gate-source), each chain stage gate-drain, the tap's final devices and
* gate drivers gate-drain, and the return buffer's input
Btappk tappk 0 V='max(max(max(abs(v(xdut.xemp.gtp)-v(pad)),abs(v(xdut.xemp.gtn)-v(pad))),max(abs(v(xdut.xemp.fn)-v(xdut.xemp.gtn)),abs(v(xdut.xemp.fpb)-v(xdut.xemp.gtp)))),max(abs(v(xdut.xemp.fp)-v(xdut.xemp.fpb)),max(abs(v(pad)-v(xdut.xemp.pad_p)),abs(v(pad)-v(xdut.xemp.pad_n)))))'
Bpk pk 0 V='max(max(max(max(abs(v(xdut.ls_p)-v(xdut.ls_n)),abs(v(xdut.ls_p)-v(xdut.inn))),max(abs(v(xdut.ls_n)-v(xdut.inp)),abs(v(xdut.ls_p)-v(xdut.xls.mid_n)))),
+ max(max(abs(v(xdut.ls_n)-v(xdut.xls.mid)),abs(v(xdut.ls_p)-v(xdut.xls.mid))),max(abs(v(xdut.ls_n)-v(xdut.xls.mid_n)),abs(v(xdut.inn)-v(xdut.xls.mid))))),
+ max(max(max(abs(v(xdut.inp)-v(xdut.xls.mid_n)),abs(v(xdut.ls_p)-v(xdut.p1))),max(abs(v(xdut.ls_n)-v(xdut.n1)),abs(v(xdut.p1)-v(xdut.xout.p2)))),
+ max(max(abs(v(xdut.xout.p2)-v(xdut.gp)),abs(v(xdut.n1)-v(xdut.xout.gn))),max(max(abs(v(xdut.gp)-v(pad)),abs(v(xdut.xout.gn)-v(pad))),max(abs(v(pad)-v(xdut.xret.rb)),v(tappk))))))'

.meas tran exc_max max v(exc) from=1n to=12n
.meas tran pk_max  max v(pk)  from=1n to=12n
.meas tran excursion_v   param='exc_max'
.meas tran peak_excess_v param='max(pk_max,vddh+exc_max)-vddh'

.end
