#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/flow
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
python3 - "$build/sta/slow.rpt" "$build/sta/fast.rpt" "$logs/5_2_route.json" << 'EOF' || fail "figures could not be read"
import json
import math
import re
import sys

setup = []
hold = []
for path in sys.argv[1:3]:
    text = open(path).read()
    problems = [line for line in text.splitlines() if re.match(r"\s*(Warning|Error)", line)]
    if problems:
        sys.exit(f"{path}: " + "; ".join(problems))
    if not re.search(r"^unclocked_registers = 0$", text, re.M):
        sys.exit(f"{path}: registers without a clock")
    max_slack = re.findall(r"^worst slack max (\S+)$", text, re.M)
    min_slack = re.findall(r"^worst slack min (\S+)$", text, re.M)
    if len(max_slack) != 1 or len(min_slack) != 1:
        sys.exit(f"{path}: no single worst slack")
    setup.append(float(max_slack[0]))
    hold.append(float(min_slack[0]))
    if not all(math.isfinite(slack) for slack in setup + hold):
        sys.exit(f"{path}: no timed path")

metrics = json.load(open(sys.argv[3]))
violations = metrics["detailedroute__route__drc_errors"]
if not isinstance(violations, int):
    sys.exit(f"{sys.argv[3]}: no violation count")

print(f"setup_slack_ns = {min(setup):.3f}")
print(f"hold_slack_ns = {min(hold):.3f}")
print(f"route_violations = {violations}")
EOF
