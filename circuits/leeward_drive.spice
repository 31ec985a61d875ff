* ------------------------------------------------------------------------------
* leeward_drive.spice   top of the driver, four blocks and decoupling
* ------------------------------------------------------------------------------

.include predriver.spice
.include level_shifter.spice
.include output_stage.spice
.include return_buffer.spice
.include decoupling.spice

.subckt leeward_drive din test_en emph_en pad ret vddl vddh vss
Xpre din test_en ret inp inn inp_b inn_b vddl vss predriver
Xls  inp inn inp_b inn_b ls_p ls_n vddh vss level_shifter
Xout ls_p ls_n pad vddh vss output_stage
Xret pad ret vddl vss return_buffer
Xdec vddh vddl vss decoupling
.ends leeward_drive
