#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=${FLOW_BUILD:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" NUM_CORES=2)
results=$build/results/ihp-sg13g2/morpeak_logic/base
logs=$build/logs/ihp-sg13g2/morpeak_logic/base

fail() {
  echo "logic_flow.sh: $*" >&2
  exit 1
}

for tool in make yosys openroad sta python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -f "$flow_home/Makefile" ] || fail "no stock flow in $flow_home"

# FLOW
run_flow() {
  rm -rf "$build"
  mkdir -p "$build"
  local start=$SECONDS
  "${orfs[@]}" "$results/6_final.v" > "$build/flow.log" 2>&1 || fail "flow failed (see $build/flow.log)"
  echo "flow took $((SECONDS - start)) s" >&2
}

# The argument sta prints the timing reports of the routed netlist and runs the flow only when there is none.
if [ "${1:-}" != sta ] || [ ! -f "$results/6_final.spef" ]; then
  run_flow
fi
for file in 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || fail "no $file in $results"
done

# TIMING
# Each corner is timed in a session of its own, so that no generated clock mixes the two corners' latencies.
liberty() {
  "${orfs[@]}" --no-print-directory "print-$1" | sed -n "s/^$1: *//p"
}
slow_lib=$(liberty SLOW_LIB_FILES)
fast_lib=$(liberty FAST_LIB_FILES)
mkdir -p "$build/sta"
for corner in slow fast; do
  library=${corner}_lib
  [ -f "${!library}" ] || fail "no $corner Liberty: ${!library}"
  FLOW_RESULTS=$results FLOW_DIR=$root/flow CORNER_LIB=${!library} \
    sta -no_init -no_splash -exit "$root/flow/logic_timing.tcl" > "$build/sta/$corner.rpt" 2>&1 \
    || fail "sta failed at the $corner corner (see $build/sta/$corner.rpt)"
  if [ "${1:-}" = sta ]; then
    echo "== $corner corner"
    cat "$build/sta/$corner.rpt"
  fi
done
if [ "${1:-}" = sta ]; then
  exit 0
fi

# FIGURES
python3 "$root/flow/flow_figures.py" "$build/sta/slow.rpt" "$build/sta/fast.rpt" "$logs/5_2_route.json" \
  || fail "figures could not be read"
