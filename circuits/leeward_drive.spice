* ------------------------------------------------------------------------------
* leeward_drive.spice   top of the driver, four blocks, tap and decoupling
* ------------------------------------------------------------------------------

.include predriver.spice
.include level_shifter.spice
.include output_stage.spice
.include emphasis.spice
.include return_buffer.spice
.include decoupling.spice

.subckt leeward_drive din test_en emph_en pad ret vddl vddh vss
Xpre din test_en ret inp inn inp_b inn_b vddl vss predriver
Xls  inp inn inp_b inn_b ls_p ls_n vddh vss level_shifter
Xout ls_p ls_n pad vddh vss p1 n1 gp output_stage
Xemp inp inn p1 n1 gp pad emph_en vddh vddl vss emphasis
Xret pad ret vddl vss return_buffer
Xdec vddh vddl vss decoupling
.ends leeward_drive
