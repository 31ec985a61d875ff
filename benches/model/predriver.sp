* ------------------------------------------------------------------------------
* predriver.sp   predriver delays into the level shifter, for the model fit
* ------------------------------------------------------------------------------
* A deck of the model bench, which fills in the fields in braces with a dollar
* sign and runs it in its own folder.

.include ${header}
.include ${netlist}
.include ${root}/benches/source.inc

* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* din 0110 0110 as in the edges bench, then test mode from 8.2 ns, where ret
* falls at 10 ns and rises at 12 ns
Vstim stim 0 PWL(0 {vdd} 0.98n {vdd} 1.02n 0 2.98n 0 3.02n {vdd} 4n {vdd}) r=0
Xsrc stim din vddl 0 data_source
Vten test_en 0 PWL(0 0 8.18n 0 8.22n {vdd})
Vret_stim ret_stim 0 PWL(0 0 9.98n 0 10.02n {vdd} 11.98n {vdd} 12.02n 0)
Xret_src ret_stim ret vddl 0 data_source

* device under test, loaded by the level shifter and its own load
Xdut din test_en ret inp inn vddl 0 predriver
Xls inp inn ls_p ls_n vddh 0 level_shifter
Xout ls_p ls_n pad vddh 0 output_stage
Cload pad 0 1p

* din starts low; the nodesets steer the shifter latch to that state
.nodeset v(pad)=0 v(ls_p)=0 v(ls_n)={vddh}

.save din ret inp inn
.tran 2p 14n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata predriver.txt v(din) v(ret) v(inp) v(inn)
.endc

.end
