* ------------------------------------------------------------------------------
* return.sp   return buffer delays from a driven pad
* ------------------------------------------------------------------------------

.param vdd=1.2 vddh=3.3
.include ../circuits/return_buffer.spice
.include ../circuits/predriver.spice
.include source.inc

* supplies
Vddl vddl 0 {vdd}

* pad edges of 200 ps, 0 to VDDH, about the stage's own at ss_hot
Vpad pad 0 PWL(0 0 1n 0 1.2n {vddh} 3n {vddh} 3.2n 0 5n 0)

* device under test, loaded by the controller's clock input and the
* predriver's loopback input, as in the driver
Xdut pad ret vddl 0 return_buffer
Xrl ret vddl 0 ring_load
Xpre 0 vddl ret inp inn inp_b inn_b vddl 0 predriver

.tran 2p 5n

.meas tran ret_r_s trig v(pad) val={vddh/2} rise=1 targ v(ret) val={vdd/2} rise=1
.meas tran ret_f_s trig v(pad) val={vddh/2} fall=1 targ v(ret) val={vdd/2} fall=1
.meas tran rise_ps  param='ret_r_s*1e12'
.meas tran fall_ps  param='ret_f_s*1e12'
.meas tran delay_ps param='max(ret_r_s,ret_f_s)*1e12'

.end
