set results $::env(FLOW_RESULTS)

read_liberty $::env(CORNER_LIB)
read_verilog $results/6_final.v
link_design morpeak_logic
read_sdc $::env(FLOW_DIR)/morpeak_logic.sdc
set_propagated_clock [get_clocks {phi2 sar_clock setting_clock event_clock}]
read_spef $results/6_final.spef

# UNCLOCKED REGISTERS
# A register that no clock reaches would drop out of every check below without a word.
set unclocked 0
foreach pin [all_registers -clock_pins] {
  if {[llength [get_property $pin clocks]] == 0} {
    puts "unclocked register pin [get_full_name $pin]"
    incr unclocked
  }
}
puts "unclocked_registers = $unclocked"
check_setup -verbose

# CHECKS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
