# ------------------------------------------------------------------------------
# rtl.mk   the leeward_test controller: co-simulation build and checks
# ------------------------------------------------------------------------------
# Included by the top Makefile; every path is relative to the repository root.
#
#   make rtl         build/rtl/leeward_cosim.vvp, the Icarus image that ngspice's
#                    d_cosim (simulation="ivlng") loads through
#                    benches/controller.inc ($ROOT/build/rtl/leeward_cosim.vvp)
#   make rtl-test    the directed Icarus check, tests/test_controller.py
#   make rtl-synth   Yosys read_slang + synth of rtl/*.sv; fails on any latch,
#                    prints the cell count (build/rtl/synth.log)

RTL_IVERILOG ?= iverilog
RTL_YOSYS    ?= yosys
RTL_PYTHON   ?= python3

RTL_SRC      := $(sort $(wildcard rtl/*.sv))
RTL_COSIM    := rtl/sim/leeward_cosim.sv
RTL_VVP      := build/rtl/leeward_cosim.vvp

.PHONY: rtl rtl-test rtl-synth

rtl: $(RTL_VVP)

# ivlng runs the first top-level module it finds, so the top is named with -s.
$(RTL_VVP): $(RTL_COSIM) $(RTL_SRC) rtl/rtl.mk
	@mkdir -p $(dir $@)
	$(RTL_IVERILOG) -g2012 -Wall -s leeward_cosim -o $@ $(RTL_COSIM) $(RTL_SRC)

rtl-test:
	$(RTL_PYTHON) -m pytest -q tests/test_controller.py

rtl-synth: $(RTL_SRC)
	@mkdir -p build/rtl
	TMPDIR=/tmp $(RTL_YOSYS) -l build/rtl/synth.log -q \
	  -p "read_slang $(RTL_SRC); synth -top leeward_test; select -assert-none t:\$$_DLATCH_* t:\$$_SR_* t:\$$dlatch t:\$$sr; stat"
	@grep -E '^ +[0-9]+ +cells$$' build/rtl/synth.log | tail -1
