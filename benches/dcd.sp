* ------------------------------------------------------------------------------
* dcd.sp   duty-cycle distortion, 1010 at 1 Gb/s into 1 pF
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3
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

* device under test
Xdut din test_en pad ret vddl vddh 0 leeward_drive
Cload pad 0 1p

* din starts high. The nodesets steer the operating point to that state,
* because the latch in the level shifter can leave it undecided.
.nodeset v(pad)={vddh} v(ret)={vdd} v(xdut.ls_p)={vddh} v(xdut.ls_n)=0
Xret ret vcore 0 ring_load

.tran 2p 12n

* fifth cycle, pad falls first
.meas tran tf4 when v(pad)={vddh/2} fall=4
.meas tran tr4 when v(pad)={vddh/2} rise=4
.meas tran tf5 when v(pad)={vddh/2} fall=5
.meas tran df4 when v(din)={vdd/2} fall=4
.meas tran dr4 when v(din)={vdd/2} rise=4

.meas tran dcd_ps  param='abs((tf5-tr4)-(tr4-tf4))/2*1e12'
.meas tran tplh_ps param='(tr4-dr4)*1e12'
.meas tran tphl_ps param='(tf4-df4)*1e12'

* final gates, both below 0.5 V of drive between the edges
.meas tran poff_f when v(xdut.xout.gp)={vddh-0.5} rise=4
.meas tran non_f  when v(xdut.xout.gn)=0.5 rise=4
.meas tran noff_r when v(xdut.xout.gn)=0.5 fall=4
.meas tran pon_r  when v(xdut.xout.gp)={vddh-0.5} fall=4
.meas tran dead_fall_ps param='(non_f-poff_f)*1e12'
.meas tran dead_rise_ps param='(pon_r-noff_r)*1e12'
.meas tran dead_ps      param='min(non_f-poff_f,pon_r-noff_r)*1e12'
.meas tran skew_ps      param='abs((tr4-dr4)-(tf4-df4))*1e12'

* sg13_hv nodes beyond the rails
.meas tran hi_lsp  max v(xdut.ls_p)
.meas tran hi_lsn  max v(xdut.ls_n)
.meas tran hi_mid  max v(xdut.xls.mid)
.meas tran hi_midn max v(xdut.xls.mid_n)
.meas tran hi_p1   max v(xdut.xout.p1)
.meas tran hi_p2   max v(xdut.xout.p2)
.meas tran hi_gp   max v(xdut.xout.gp)
.meas tran hi_n1   max v(xdut.xout.n1)
.meas tran hi_gn   max v(xdut.xout.gn)
.meas tran hi_pad  max v(pad)
.meas tran lo_lsp  min v(xdut.ls_p)
.meas tran lo_lsn  min v(xdut.ls_n)
.meas tran lo_mid  min v(xdut.xls.mid)
.meas tran lo_midn min v(xdut.xls.mid_n)
.meas tran lo_p1   min v(xdut.xout.p1)
.meas tran lo_p2   min v(xdut.xout.p2)
.meas tran lo_gp   min v(xdut.xout.gp)
.meas tran lo_n1   min v(xdut.xout.n1)
.meas tran lo_gn   min v(xdut.xout.gn)
.meas tran lo_pad  min v(pad)
.meas tran node_max param='max(max(max(max(hi_lsp,hi_lsn),max(hi_mid,hi_midn)),max(max(hi_p1,hi_p2),max(hi_gp,hi_n1))),max(hi_gn,hi_pad))'
.meas tran node_min param='min(min(min(min(lo_lsp,lo_lsn),min(lo_mid,lo_midn)),min(min(lo_p1,lo_p2),min(lo_gp,lo_n1))),min(lo_gn,lo_pad))'
.meas tran overshoot_v   param='node_max-vddh'
.meas tran undershoot_v  param='-node_min'
.meas tran device_peak_v param='max(node_max,vddh-node_min)'

.end
