#!/usr/bin/env bash
# Prints the logic's mean power at the power bench's activity as one line, logic_uw = X.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/logic
pdk_root=${PDK_ROOT:-/opt/pdk}
stdcell=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
routed=$build/flow/results/ihp-sg13g2/morpeak_logic/base
netlist=$routed/6_final.v
parasitics=$routed/6_final.spef

fail() {
  echo "logic_power.sh: $*" >&2
  exit 1
}

# TOOLS AND INPUTS
for tool in sta iverilog vvp python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -f "$liberty" ] || fail "Liberty not found: $liberty"
[ -f "$stdcell/verilog/sg13g2_stdcell.v" ] || fail "cell models not found in $stdcell/verilog"

# The routed netlist and its wire capacitance come from a flow run of its own, so that the flow
# bench, which may run at the same time, never replaces them under this script.
mkdir -p "$build/power"
FLOW_BUILD=$build/flow bash "$root/flow/logic_flow.sh" > "$build/power/flow.log" 2>&1 \
  || fail "the flow failed (see $build/power/flow.log)"
[ -f "$netlist" ] || fail "netlist not found: $netlist"
[ -f "$parasitics" ] || fail "parasitics not found: $parasitics"

# CELL MODELS
# Icarus cannot parse the kit's specify blocks, and without them the delayed_ copies of the pins
# are undriven. The blocks are dropped and each delayed_ net is tied to its pin instead.
python3 - "$stdcell/verilog/sg13g2_stdcell.v" "$build/power/sg13g2_stdcell_functional.v" << 'EOF' || fail "cell models could not be converted"
import re
import sys

text = open(sys.argv[1]).read()
text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.S | re.M)


def tie_delayed(module):
    body = module.group(0)
    names = sorted(set(re.findall(r"\bdelayed_(\w+)", body)))
    ties = "".join(f"  assign delayed_{name} = {name};\n" for name in names)
    return body[: -len("endmodule")] + ties + "endmodule"


text = re.sub(r"\bmodule\b.*?\bendmodule\b", tie_delayed, text, flags=re.S)
if "specify" in text or "module" not in text:
    sys.exit("unexpected cell model text")
open(sys.argv[2], "w").write(text)
EOF

# ACTIVITY
# The routed netlist runs the power bench's events, so every net has its own toggle count.
iverilog -g2012 -Wno-timescale -I "$root/tests/logic" -o "$build/power/activity.vvp" \
  "$root/tests/logic/power_activity.sv" "$netlist" \
  "$build/power/sg13g2_stdcell_functional.v" "$stdcell/verilog/sg13g2_udp.v" \
  > "$build/power/iverilog.log" 2>&1 || fail "activity run does not compile (see $build/power/iverilog.log)"
rm -f "$build/power_activity.vcd"
(cd "$root" && vvp -n "$build/power/activity.vvp") > "$build/power/vvp.log" 2>&1 \
  || fail "activity run failed (see $build/power/vvp.log)"
[ -s "$build/power_activity.vcd" ] || fail "no activity dump"

# POWER
cat > "$build/power/power.tcl" << EOF
read_liberty $liberty
read_verilog $netlist
link_design morpeak_logic
read_spef $parasitics
create_clock -name phi2 -period 10 -waveform {5.5 9.5} [get_ports phi2]

# The search clock gate is held by cal_done in this run, so the clock must not reach the search
# flip-flops. set_case_analysis on the gate crashes report_power in this sta, so its phi2 arc is
# disabled instead. The clock tree and the port buffers sit between the gate and both signals.
proc is_buffer {cell} {
  return [string match "sg13g2_buf_*" [get_property [get_lib_cells -of_objects \$cell] name]]
}

proc buffered {net} {
  set driver [get_pins -quiet -of_objects \$net -filter "direction == output"]
  while {[llength \$driver] == 1 && [is_buffer [get_cells -of_objects \$driver]]} {
    set net [get_nets -of_objects [get_pins -of_objects [get_cells -of_objects \$driver] -filter "direction == input"]]
    set driver [get_pins -quiet -of_objects \$net -filter "direction == output"]
  }
  set found {}
  set queue [list \$net]
  while {[llength \$queue] > 0} {
    set net [lindex \$queue 0]
    set queue [lrange \$queue 1 end]
    lappend found [get_full_name \$net]
    foreach pin [get_pins -quiet -of_objects \$net -filter "direction == input"] {
      set cell [get_cells -of_objects \$pin]
      if {[is_buffer \$cell]} {
        lappend queue [get_nets -of_objects [get_pins -of_objects \$cell -filter "direction == output"]]
      }
    }
  }
  return \$found
}

set done_nets [buffered [get_nets cal_done]]
set clock_nets [buffered [get_nets phi2]]
set gated 0
foreach name \$clock_nets {
  foreach pin [get_pins -quiet -of_objects [get_nets \$name] -filter "direction == input"] {
    set cell [get_cells -of_objects \$pin]
    if {[is_buffer \$cell]} continue
    foreach other [get_pins -of_objects \$cell -filter "direction == input"] {
      if {[lsearch -exact \$done_nets [get_full_name [get_nets -of_objects \$other]]] >= 0} {
        set_disable_timing -from [get_property \$pin lib_pin_name] \$cell
        incr gated
      }
    }
  }
}
if {\$gated != 1} {
  puts stderr "expected one clock gate on phi2 and cal_done, found \$gated"
  exit 1
}

set_load 0.005 [all_outputs]
read_vcd -scope power_activity/dut $build/power_activity.vcd
report_power -digits 4
EOF
sta -no_init -no_splash -exit "$build/power/power.tcl" > "$build/power/sta.log" 2>&1 \
  || fail "sta failed (see $build/power/sta.log)"

python3 "$root/benches/power.py" sta "$build/power/sta.log" || fail "no total power in $build/power/sta.log"
