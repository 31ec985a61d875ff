* ------------------------------------------------------------------------------
* eye_fast.sp   PRBS7 eye at 1.5 Gb/s into 1 pF
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3 emph=0
.include ../circuits/leeward_drive.spice
.include source.inc
.include prbs7_1g5.inc

* supplies
Vddl  vddl  0 {vdd}
Vddh  vddh  0 {vddh}
Vcore vcore 0 {vdd}

* PRBS7, two patterns and a few bits
Xpat stim 0 prbs7_1g5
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

.save pad
.tran 5p 175n

.control
run

set wr_singlescale
set wr_vecnames
wrdata pad.txt v(pad)
.endc

.end
