* ------------------------------------------------------------------------------
* core.sp   level shifter and output stage at two pad loads, for the model fit
* ------------------------------------------------------------------------------
* A deck of the model bench, which fills in the fields in braces with a dollar
* sign and runs it in its own folder. Copy a drives the full load and copy b
* the smaller one. Each pad carries the return buffer, as in the driver.

.include ${header}
.include ${netlist}
.include ${root}/benches/source.inc

* ------------------------------------------------------------------------------
* Input drivers
* ------------------------------------------------------------------------------
* Equal to the predriver's last inverters (Xp, Xi), each fed through 50 ohm by
* a source with 40 ps edges, as in the block benches of the drawn core.

.subckt core_driver in out vddl vss
Rsrc in in_r 50
Xd_n out in_r vss  vss  sg13_lv_nmos w=10u l=0.13u ng=2
Xd_p out in_r vddl vddl sg13_lv_pmos w=20u l=0.13u ng=4
.ends core_driver

* supplies
Vddl vddl 0 {vdd}
Vddh vddh 0 {vddh}

* stimulus, inp 01010 and inn its complement, one bit per 2 ns
Vstim_p stim_p 0 PWL(0 {vdd} 1.98n {vdd} 2.02n 0 3.98n 0 4.02n {vdd} 5.98n {vdd} 6.02n 0 7.98n 0 8.02n {vdd} 10n {vdd}) r=0
Vstim_n stim_n 0 PWL(0 0 1.98n 0 2.02n {vdd} 3.98n {vdd} 4.02n 0 5.98n 0 6.02n {vdd} 7.98n {vdd} 8.02n 0 10n 0) r=0

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------

Xdrv_pa stim_p inp_a vddl 0 core_driver
Xdrv_na stim_n inn_a vddl 0 core_driver
Xls_a inp_a inn_a out_a outn_a vddh 0 level_shifter
Xout_a out_a outn_a pad_a vddh 0 output_stage
Xret_a pad_a ret_a vddl 0 return_buffer
Xrl_a ret_a vddl 0 ring_load
Cload_a pad_a 0 ${load}

Xdrv_pb stim_p inp_b vddl 0 core_driver
Xdrv_nb stim_n inn_b vddl 0 core_driver
Xls_b inp_b inn_b out_b outn_b vddh 0 level_shifter
Xout_b out_b outn_b pad_b vddh 0 output_stage
Xret_b pad_b ret_b vddl 0 return_buffer
Xrl_b ret_b vddl 0 ring_load
Cload_b pad_b 0 ${half_load}

.save inp_a inn_a out_a outn_a pad_a pad_b
.tran 2p 10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata core.txt v(inp_a) v(inn_a) v(out_a) v(outn_a) v(pad_a) v(pad_b)
.endc

.end
