* ------------------------------------------------------------------------------
* ring.sp   test ring, closed, beside an open copy of its loop
* ------------------------------------------------------------------------------
* The closed ring starts when test_en rises at 5 ns. The open copy has the same
* blocks and loads with its loop cut at the loopback input, and gives the rising
* and falling loop delays that the period is held against.

.param vdd=1.2 vddh=3.3 emph=0
.include ../circuits/leeward_drive.spice
.include source.inc

* supplies
Vddl  vddl  0 {vdd}
Vddh  vddh  0 {vddh}
Vcore vcore 0 {vdd}

* din held low, test_en raised at 5 ns
Vdata data 0 {vdd}
Xsrc_d data din vcore 0 data_source
Vmode mode 0 PWL(0 {vdd} 5n {vdd} 5.04n 0)
Xsrc_m mode test_en vcore 0 data_source
Vemph emph_en 0 {emph*vdd}

* closed ring
Xdut din test_en emph_en pad ret vddl vddh 0 leeward_drive
Cload pad 0 1p
Xret ret vcore 0 ring_load

* open copy, loopback input falls at 20 ns and rises at 30 ns. A return buffer
* of its own drives it, so it sees the same driver and edges as ret does. Its
* tap shares emph_en with the closed ring.
Vloop loop 0 PWL(0 {vddh} 20n {vddh} 20.15n 0 30n 0 30.15n {vddh})
Rloop loop loop_r 50
Xsrc_l loop_r lb_open vcore 0 return_buffer
Xpre_o din vddl lb_open inp_o inn_o inpb_o innb_o vddl 0 predriver
Xls_o  inp_o inn_o inpb_o innb_o ls_p_o ls_n_o vddh 0 level_shifter
Xout_o ls_p_o ls_n_o pad_o vddh 0 p1_o n1_o gp_o output_stage
Xemp_o inp_o inn_o p1_o n1_o gp_o pad_o emph_en vddh vddl 0 emphasis
Xrb_o  pad_o ret_open vddl 0 return_buffer
Cload_o pad_o 0 1p
Xret_o ret_open vcore 0 ring_load

* loopback gate that ret drives in the closed ring
Xpre_l din vddl ret_open nc_p nc_n nc_pb nc_nb vddl 0 predriver

* Both rings start with pad low. The nodesets steer the operating point past the
* two cross-coupled shifters, where it failed to converge at ss_hot.
.nodeset v(pad)=0 v(ret)=0 v(xdut.ls_p)=0 v(xdut.ls_n)={vddh}
.nodeset v(pad_o)=0 v(ret_open)=0 v(ls_p_o)=0 v(ls_n_o)={vddh}

.save pad ret lb_open ret_open
.tran 5p 52n

.control
run
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(pad) v(ret) v(lb_open) v(ret_open)
.endc

.end
