# ------------------------------------------------------------------------------
# Makefile   build, test and sign-off of leeward-drive
# ------------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/leeward.toml
CORE   := signoff/core.toml
BENCHES_TT := edges dcd eye eye_fast eye_2g ring function sequence model

.PHONY: all build test check tt signoff crossings flow datasheet clean

all: build

include sizing/sizing.mk
include rtl/rtl.mk
include layout/layout.mk
include model/model.mk

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

build: sizing rtl layout model

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

# whole circuit at the typical corner, every bench of the driver
tt: build
	@for bench in $(BENCHES_TT); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

signoff: build
	signoff run $(CONFIG)
	signoff run $(CORE)

# ------------------------------------------------------------------------------
# Crossings of the operating ranges that no corner or sweep reaches
# ------------------------------------------------------------------------------
# ff_hot_low is ff at 1.08 V and 3.0 V, 85 C; ss_high is ss at 1.32 V and 3.6 V,
# 85 C; ff_cold is ff at 1.32 V and 3.6 V, -20 C, the fastest ring.

CROSSINGS := ff_hot_low:ff_hot:vdd=1.08,vddh=3.0 ss_high:ss_hot:vdd=1.32,vddh=3.6 ff_cold:ff_hot:temp=-20

# Each corner also runs at the other end of VDDL, with its own sweep of
# temperature and VDDH: tt at both ends, sf_cold and ss_hot at 1.32 V, ff_hot
# and fs_hot at 1.08 V. The dcd bench runs there with its seeds.
VDDL_ENDS := tt_low:tt:1.08 tt_high:tt:1.32 sf_high:sf_cold:1.32 ss_high_vddl:ss_hot:1.32 \
             ff_low:ff_hot:1.08 fs_low:fs_hot:1.08

crossings: build
	@mkdir -p build/crossings
	@for item in $(CROSSINGS); do \
	    name=$${item%%:*}; rest=$${item#*:}; corner=$${rest%%:*}; points=$${rest#*:}; \
	    at=$$(echo $$points | sed 's/,/ --at /g; s/^/--at /'); \
	    for bench in edges ring; do \
	        signoff sim $(CONFIG) $$bench --corner $$corner $$at --samples 0 | tee build/crossings/$$name.$$bench.txt || exit 1; \
	    done; \
	    for bench in shifter stage; do \
	        signoff sim $(CORE) $$bench --corner $$corner $$at --samples 0 | tee build/crossings/$$name.$$bench.txt || exit 1; \
	    done; \
	 done
	@for item in $(VDDL_ENDS); do \
	    name=$${item%%:*}; rest=$${item#*:}; corner=$${rest%%:*}; vdd=$${rest#*:}; \
	    signoff sim $(CONFIG) dcd --corner $$corner --at vdd=$$vdd --samples 10 | tee build/crossings/$$name.dcd.txt || exit 1; \
	    for bench in eye static; do \
	        signoff sim $(CONFIG) $$bench --corner $$corner --at vdd=$$vdd --samples 0 | tee build/crossings/$$name.$$bench.txt || exit 1; \
	    done; \
	done

# ------------------------------------------------------------------------------
# Controller flow and datasheet
# ------------------------------------------------------------------------------

flow: build
	bash flow/run.sh

# Tables and plots of the datasheet from the last signoff run of both
# configurations. RUN names that run in every table and plot.
RUN ?= $(error name the sign-off run, for example RUN="signoff run on commit abc1234")

datasheet:
	$(PYTHON) doc/datasheet_tables.py --run "$(RUN)"
	$(PYTHON) doc/plot_rows.py --run "$(RUN)"
	$(PYTHON) doc/plot_eye.py build/signoff/leeward/spec/eye/tt/pad.txt --swing 3.3 --title "pad at tt, $(RUN)" --out doc/eye_tt.png
	$(PYTHON) doc/plot_eye.py build/signoff/leeward/spec/eye/$(EYE_WORST)/pad.txt --swing $(EYE_WORST_VDDH) --title "pad at $(EYE_WORST), $(RUN)" --out doc/eye_worst.png
	$(PYTHON) doc/plot_layout.py build/layout/level_shifter.gds --out doc/level_shifter.png
	$(PYTHON) doc/plot_layout.py build/layout/output_stage.gds --out doc/output_stage.png
	$(PYTHON) doc/plot_layout.py build/layout/leeward_drive.gds --upper --width 180 --out doc/leeward_drive.png

# the corner of the narrowest PRBS7 eye in the last runs, and its VDDH
EYE_WORST      ?= sf_cold
EYE_WORST_VDDH ?= 3.6

# the test command of the README and of CI
check: test rules signoff

clean:
	rm -rf build
