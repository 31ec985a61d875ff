* ------------------------------------------------------------------------------
* loop.sp   predriver loopback delays in test mode, for the model fit
* ------------------------------------------------------------------------------
* A deck of the model bench, which fills in the fields in braces with a dollar
* sign and runs it in its own folder. ret is driven by the data source
* inverter and falls at 2 ns and 6 ns.

.include ${header}
.include ${netlist}
.include ${root}/benches/source.inc

* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* test mode throughout, ret 1010 at 2 ns a bit
Vten test_en 0 {vdd}
Vstim stim 0 PWL(0 0 1.98n 0 2.02n {vdd} 3.98n {vdd} 4.02n 0) r=0
Xsrc stim ret vddl 0 data_source

* device under test, loaded by the level shifter and its own load
Xdut 0 test_en ret inp inn inp_b inn_b vddl 0 predriver
Xls inp inn inp_b inn_b ls_p ls_n vddh 0 level_shifter
Xout ls_p ls_n pad vddh 0 p1 n1 gp output_stage
Cload pad 0 1p

* ret starts high, so sel and pad start low
.nodeset v(pad)=0 v(ls_p)=0 v(ls_n)={vddh}

.save ret inp inn
.tran 2p 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ret) v(inp) v(inn)
.endc

.end
