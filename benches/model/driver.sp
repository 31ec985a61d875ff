* ------------------------------------------------------------------------------
* driver.sp   whole driver, 0110 at 1 Gb/s into 1 pF, transistors or model
* ------------------------------------------------------------------------------
* A deck of the model bench, which fills in the fields in braces with a dollar
* sign and runs it in its own folder. The stimulus and loads are those of the
* edges bench.

.include ${header}
${cells}
.include ${root}/benches/source.inc

* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* stimulus 1001, inverted to 0110 by the source inverter
Vstim stim 0 PWL(0 {vdd} 0.98n {vdd} 1.02n 0 2.98n 0 3.02n {vdd} 4n {vdd}) r=0
Xsrc stim din vddl 0 data_source
Vten test_en 0 0
Vemph emph_en 0 0

* device under test
Xdut din test_en emph_en pad ret vddl vddh 0 leeward_drive
Cload pad 0 1p
Xret ret vddl 0 ring_load
${nodeset}

.save din pad ret
.tran 2p 10n

.control
${osdi}
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata ${output} v(din) v(pad) v(ret)
.endc

.end
