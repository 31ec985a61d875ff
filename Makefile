# ------------------------------------------------------------------------------
# Makefile   build, test and sign-off of leeward-drive
# ------------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/leeward.toml
BENCHES_TT := edges dcd eye eye_fast ring function

.PHONY: all build test check tt signoff clean

all: build

include sizing/sizing.mk
include rtl/rtl.mk

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

build: sizing rtl

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

# whole circuit at the typical corner, schematic, every bench
tt: build
	@for bench in $(BENCHES_TT); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

signoff: build
	signoff run $(CONFIG)

# the test command of the README and of CI
check: test signoff

clean:
	rm -rf build
