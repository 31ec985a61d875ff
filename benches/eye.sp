* ------------------------------------------------------------------------------
* eye.sp   PRBS7 eye and power at 1 Gb/s into 1 pF
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3 emph=0
.include ../circuits/leeward_drive.spice
.include source.inc
.include prbs7_1g0.inc

* supplies
Vddl  vddl  0 {vdd}
Vddh  vddh  0 {vddh}
Vcore vcore 0 {vdd}

* PRBS7, two patterns and a few bits
Xpat stim 0 prbs7_1g0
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

.save pad vddl vddh vddl#branch vddh#branch
.tran 5p 262n

.control
run

* power over the second pattern, 32 rising edges
let supply = -v(vddl)*i(vddl) - v(vddh)*i(vddh)
meas tran power_w avg supply from=127n to=254n
let power_mw = power_w*1e3
print power_mw

set wr_singlescale
set wr_vecnames
wrdata pad.txt v(pad)
.endc

.end
