* ------------------------------------------------------------------------------
* return.sp   return buffer on a replayed pad edge, for the model fit
* ------------------------------------------------------------------------------
* A deck of the model bench, which fills in the fields in braces with a dollar
* sign and runs it in its own folder. The pad source replays the full-load pad
* of the chain deck. Each ret carries the predriver's loopback input, as in the
* driver, and ret_b carries the extra capacitor as well.

.include ${header}
.include ${netlist}

* supplies
Vddl vddl 0 {vdd}

* replayed pad
Vpad pad 0 PWL(
${pad_points}
+ )

* devices under test and their loads
Xret_a pad ret_a vddl 0 return_buffer
Xpre_a 0 0 ret_a inp_a inn_a inpb_a innb_a vddl 0 predriver
Xret_b pad ret_b vddl 0 return_buffer
Xpre_b 0 0 ret_b inp_b inn_b inpb_b innb_b vddl 0 predriver
Cextra ret_b 0 ${extra}

.save pad ret_a ret_b
.tran 2p ${stop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata return.txt v(pad) v(ret_a) v(ret_b)
.endc

.end
