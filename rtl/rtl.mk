# ------------------------------------------------------------------------------
# rtl.mk   co-simulation image and checks of the controller
# ------------------------------------------------------------------------------

# tools
RTL_IVERILOG ?= iverilog
RTL_YOSYS    ?= yosys
RTL_PYTHON   ?= python3

# sources, paths from the repository root
RTL_SRC      := $(sort $(wildcard rtl/*.sv))
RTL_COSIM    := rtl/sim/leeward_cosim.sv
RTL_VVP      := build/rtl/leeward_cosim.vvp

.PHONY: rtl logic rtl-synth

rtl: $(RTL_VVP)

# Name the top with -s, because ivlng runs the first top-level module it finds.
$(RTL_VVP): $(RTL_COSIM) $(RTL_SRC) rtl/rtl.mk
	@mkdir -p $(dir $@)
	$(RTL_IVERILOG) -g2012 -Wall -s leeward_cosim -o $@ $(RTL_COSIM) $(RTL_SRC)

# logic bench and reset test, as the sign-off bench logic runs them
logic:
	$(RTL_PYTHON) -m leeward.logic --work build/logic

rtl-synth: $(RTL_SRC)
	@mkdir -p build/rtl
	TMPDIR=/tmp $(RTL_YOSYS) -l build/rtl/synth.log -q \
	  -p "read_slang $(RTL_SRC); synth -top leeward_test; select -assert-none t:\$$_DLATCH_* t:\$$_SR_* t:\$$dlatch t:\$$sr; stat"
	@grep -E '^ +[0-9]+ +cells$$' build/rtl/synth.log | tail -1
