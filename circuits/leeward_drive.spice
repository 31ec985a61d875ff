* ------------------------------------------------------------------------------
* leeward_drive.spice   top of the driver: four blocks
* ------------------------------------------------------------------------------

.include predriver.spice
.include level_shifter.spice
.include output_stage.spice
.include return_buffer.spice

.subckt leeward_drive din test_en pad ret vddl vddh vss
Xpre din test_en ret inp inn vddl vss predriver
Xls  inp inn ls_p ls_n vddh vss level_shifter
Xout ls_p ls_n pad vddh vss output_stage
Xret pad ret vddl vss return_buffer
.ends leeward_drive
