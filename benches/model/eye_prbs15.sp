* ------------------------------------------------------------------------------
* eye_prbs15.sp   model PRBS15 eye at 1 Gb/s into 1 pF
* ------------------------------------------------------------------------------
* A deck of the PRBS15 eye target, which fills in the fields in braces with a
* dollar sign. The source and loads are those of the eye bench.

.include ${header}
.include ${card}
.include ${root}/benches/source.inc

.subckt leeward_drive din test_en pad ret vddl vddh vss
Ndrive din test_en pad ret vddl vddh vss leeward_fit
.ends leeward_drive

* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* PRBS15 from the source inverter. A PWL source of this length is slow, because
* ngspice searches its points from the start at every step, so the pattern is
* read from a file.
Apat %v([stim]) prbs15
.model prbs15 filesource (file="${pattern}" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Xsrc stim din vddl 0 data_source
Vten test_en 0 0

* model and its load
Xdut din test_en pad ret vddl vddh 0 leeward_drive
Cload pad 0 1p
Xret ret vddl 0 ring_load

.save pad
.tran ${step} ${stop}

.control
pre_osdi ${osdi}
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pad.txt v(pad)
.endc

.end
