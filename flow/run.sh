#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   stock OpenROAD flow and final timing of the controller
# ------------------------------------------------------------------------------
# LVS of the routed logic is not run and not claimed: the flow's own `make lvs`
# fails as installed, because the ihp-sg13g2 platform names no KLayout LVS deck.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${FLOW_CORES:-2}

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

cd "$root"
export LEEWARD_ROOT=$root
export TMPDIR=/tmp
orfs=(make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work/signoff"

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

results=$work/results/ihp-sg13g2/leeward_test/base
logs=$work/logs/ihp-sg13g2/leeward_test/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [[ -s $file ]] || fail "$file missing after the flow"
done

# ------------------------------------------------------------------------------
# Final timing, one corner loaded at a time
# ------------------------------------------------------------------------------

for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  libs=$("${orfs[@]}" "print-$variable" | sed -n "s/^$variable: //p")
  [[ -n $libs ]] || fail "the flow names no $variable"

  if ! LEEWARD_LIBS=$libs LEEWARD_ODB=$results/6_final.odb \
       LEEWARD_SPEF=$results/6_final.spef LEEWARD_SDC=$root/flow/leeward_test.sdc \
       LEEWARD_OUT=$work/signoff/$corner \
       openroad -no_init -no_splash -exit -threads 1 "$root/flow/signoff_sta.tcl" \
       > "$work/signoff/$corner.log" 2>&1; then
    tail -n 20 "$work/signoff/$corner.log" >&2
    fail "timing at the $corner corner failed"
  fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 -m leeward.flow_report \
  --corner "slow=$work/signoff/slow" \
  --corner "fast=$work/signoff/fast" \
  --route "$logs/5_2_route.json"
