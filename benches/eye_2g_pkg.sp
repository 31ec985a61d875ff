* ------------------------------------------------------------------------------
* eye_2g_pkg.sp   PRBS7 eye at 2 Gb/s through the package model
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3 emph=0
.include ../circuits/leeward_drive.spice
.include source.inc
.include package.inc
.include prbs7_2g0.inc

* board supplies, ramped from 0 V as in the supply bench
Vbh vddh_b 0 PWL(0 0 3n {vddh})
Vbl vddl_b 0 PWL(0 0 3n {vdd})

* package
Xpkg vddh_b vddl_b 0 pad_b vddh vddl vssc pad package

* PRBS7, two patterns and a few bits, from core logic on chip VDDL and chip
* ground, as in the supply bench
Xpat stim vssc prbs7_2g0
Xsrc stim din vddl vssc data_source
Vten test_en vssc 0
Bemph emph_en vssc V='emph*v(vddl,vssc)'

* device under test, load on the board behind the pad wire
Xdut din test_en emph_en pad ret vddl vddh vssc leeward_drive
Xret ret vddl vssc ring_load
Cload pad_b 0 1p

.save pad_b
.tran 5p 131n

.control
run
set wr_singlescale
set wr_vecnames
wrdata pad.txt v(pad_b)
.endc

.end
