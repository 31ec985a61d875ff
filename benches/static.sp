* ------------------------------------------------------------------------------
* static.sp   supply current with din held low, then high
* ------------------------------------------------------------------------------
* The circuit is first driven into each state, then its current is averaged, so
* no latch is left where an operating point would leave it.

.param vdd=1.2 vddh=3.3 emph=0
.include ../circuits/leeward_drive.spice
.include source.inc

* supplies
Vddl  vddl  0 {vdd}
Vddh  vddh  0 {vddh}
Vcore vcore 0 {vdd}

* din low until 40 ns, then high, through the source inverter
Vstim stim 0 PWL(0 {vdd} 40n {vdd} 40.04n 0)
Xsrc stim din vcore 0 data_source
Vten test_en 0 0
Vemph emph_en 0 {emph*vdd}

* device under test
Xdut din test_en emph_en pad ret vddl vddh 0 leeward_drive
Cload pad 0 1p

* din starts low. The nodesets steer the operating point to that state,
* because the latch in the level shifter can leave it undecided.
.nodeset v(pad)=0 v(ret)=0 v(xdut.ls_p)=0 v(xdut.ls_n)={vddh}
Xret ret vcore 0 ring_load

.tran 10p 80n

.meas tran il_low  avg i(vddl) from=30n to=40n
.meas tran ih_low  avg i(vddh) from=30n to=40n
.meas tran il_high avg i(vddl) from=70n to=80n
.meas tran ih_high avg i(vddh) from=70n to=80n
.meas tran pad_low  find v(pad) at=40n
.meas tran pad_high find v(pad) at=80n

.meas tran input_low_ua  param='(abs(il_low)+abs(ih_low))*1e6'
.meas tran input_high_ua param='(abs(il_high)+abs(ih_high))*1e6'

.end
