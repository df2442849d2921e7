#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
reference=${1:-main}
build=$root/build/logic/equiv
tests=$root/tests/logic

fail() {
  echo "logic_equiv.sh: $*" >&2
  exit 1
}

for tool in git yosys sby yices-smt2; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

# REFERENCE
# Every module of the reference takes the suffix _reference, so that both revisions elaborate together.
rm -rf "$build"
mkdir -p "$build"
git -C "$root" show "$reference:rtl/morpeak_logic.sv" > "$build/reference.sv" \
  || fail "no rtl/morpeak_logic.sv at $reference"
modules=$(sed -n 's/^module \([A-Za-z_][A-Za-z0-9_]*\).*/\1/p' "$build/reference.sv")
echo "$modules" | grep -qx morpeak_logic || fail "no module morpeak_logic at $reference"
for module in $modules; do
  sed -i "s/\b$module\b/${module}_reference/g" "$build/reference.sv"
done

# PROOF
# The miter asserts equal outputs and equal registers at every step from any common start, with every
# input free to change at every step. k-induction closes within three steps.
cat > "$build/logic_equiv.sby" << SBY
[options]
mode prove
depth 3

[engines]
smtbmc yices

[script]
read_slang --top logic_equiv reference.sv morpeak_logic.sv logic_equiv.sv
hierarchy -top logic_equiv
proc
flatten
techmap -max_iter 1 -map logic_equiv_map.v
select -assert-none t:\$*ff* t:\$ff %d t:\$*latch* %u
select -assert-count 1 t:\$initstate
prep -top logic_equiv

[files]
$build/reference.sv
$root/rtl/morpeak_logic.sv
$tests/logic_equiv.sv
$tests/logic_equiv_map.v
SBY

status=0
(cd "$build" && sby -f logic_equiv.sby > sby.log 2>&1) || status=$?
verdict=$(sed -n 's/.*DONE (\([A-Z]*\), rc=.*/\1/p' "$build/sby.log" | tail -1)
if [ "$status" -ne 0 ] || [ "$verdict" != PASS ]; then
  grep -E "failed assertion|counterexample|ERROR" "$build/sby.log" >&2 || tail -20 "$build/sby.log" >&2
  echo "logic_equiv = ${verdict:-ERROR}"
  fail "no proof against $reference (see $build/sby.log)"
fi
grep -q "successful proof by k-induction" "$build/sby.log" || fail "sby passed without a proof by induction"
echo "logic_equiv = PASS against $reference ($(git -C "$root" rev-parse --short "$reference"))"
