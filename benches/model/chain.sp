* ------------------------------------------------------------------------------
* chain.sp   predriver, level shifter and output stage at two pad loads
* ------------------------------------------------------------------------------
* A deck of the model bench, which fills in the fields in braces with a dollar
* sign and runs it in its own folder. Each block is driven by the one before
* it, so the shifter sees the predriver's own edges. Copy a drives the full
* load and copy b the smaller one. Each pad carries the return buffer and each
* ret the predriver's loopback input, as in the driver.

.include ${header}
.include ${netlist}
.include ${root}/benches/source.inc

* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* stimulus 1001, inverted to 0110 by the source inverter, as in the edges bench
Vstim stim 0 PWL(0 {vdd} 0.98n {vdd} 1.02n 0 2.98n 0 3.02n {vdd} 4n {vdd}) r=0
Vten test_en 0 0

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------

Xsrc_a stim din_a vddl 0 data_source
Xpre_a din_a test_en ret_a inp_a inn_a inpb_a innb_a vddl 0 predriver
Xls_a inp_a inn_a inpb_a innb_a out_a outn_a vddh 0 level_shifter
Xout_a out_a outn_a pad_a vddh 0 p1_a n1_a gp_a output_stage
Xret_a pad_a ret_a vddl 0 return_buffer
Xrl_a ret_a vddl 0 ring_load
Cload_a pad_a 0 ${load}

Xsrc_b stim din_b vddl 0 data_source
Xpre_b din_b test_en ret_b inp_b inn_b inpb_b innb_b vddl 0 predriver
Xls_b inp_b inn_b inpb_b innb_b out_b outn_b vddh 0 level_shifter
Xout_b out_b outn_b pad_b vddh 0 p1_b n1_b gp_b output_stage
Xret_b pad_b ret_b vddl 0 return_buffer
Xrl_b ret_b vddl 0 ring_load
Cload_b pad_b 0 ${half_load}

* din starts low; the nodesets steer the shifter latches to that state
.nodeset v(pad_a)=0 v(out_a)=0 v(outn_a)={vddh} v(pad_b)=0 v(out_b)=0 v(outn_b)={vddh}

.save din_a inp_a inn_a out_a outn_a pad_a pad_b
.tran 2p 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(din_a) v(inp_a) v(inn_a) v(out_a) v(outn_a) v(pad_a) v(pad_b)
.endc

.end
