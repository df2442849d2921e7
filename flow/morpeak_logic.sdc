# CLOCKS
# phi2 reaches the logic through the channel's pd gate and clock inverter, the same net (clk) that strobes
# the sense amplifier, so the port edge is the compare edge. phi1 never enters the logic and is virtual.
create_clock -name phi2 -period 10 -waveform {5.5 9.5} [get_ports phi2]
create_clock -name phi1 -period 10 -waveform {0.5 4.5}

# GATED CLOCKS
# Synthesis renames the gate cells, so each gate is found by walking back from the clock pin of a register
# it drives, through buffers and inverters, to the first cell with more than one input.
proc morpeak_clock_gate {register} {
  set pin [get_pins $register/CLK]
  if {[llength $pin] != 1} {
    error "no single register matches $register"
  }
  set inverted 0
  while 1 {
    set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
    if {[llength $driver] != 1} {
      error "no single driver behind $register"
    }
    set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
    if {[llength $inputs] > 1} {
      break
    }
    set pin $inputs
  }

  # sense of phi2 at the gate output, from the arc of the input that phi2 reaches
  foreach input $inputs {
    set source $input
    while {[get_property $source is_port] == 0} {
      set upstream [get_pins -of_objects [get_nets -of_objects $source] -filter "direction == output"]
      if {[llength $upstream] != 1} {
        break
      }
      set upstream_inputs [get_pins -of_objects [get_cells -of_objects $upstream] -filter "direction == input"]
      if {[llength $upstream_inputs] != 1} {
        break
      }
      if {[get_property [get_lib_cells -of_objects [get_cells -of_objects $upstream]] is_inverter]} {
        set inverted [expr {!$inverted}]
      }
      set source $upstream_inputs
    }
    if {[get_property $source is_port] == 0} {
      set source [get_ports -quiet -of_objects [get_nets -of_objects $source]]
    }
    if {$source ne "" && [get_full_name $source] eq "phi2"} {
      set arc [lindex [get_timing_edges -from $input -to $driver] 0]
      if {[get_property $arc sense] eq "negative_unate"} {
        set inverted [expr {!$inverted}]
      }
      return [list $driver $inverted]
    }
    set inverted 0
  }
  error "phi2 does not reach the gate behind $register"
}

# Each gate stands for one clock of the logic, named by a register that it clocks.
foreach {name register} {
  sar_clock     cal_done*
  setting_clock sel_meta*
  event_clock   armed*
} {
  lassign [morpeak_clock_gate $register] gate_pin inverted
  set invert [expr {$inverted ? "-invert" : ""}]
  create_generated_clock -name $name -combinational -source [get_ports phi2] {*}$invert $gate_pin
}

# INPUTS
# The core's latch settles dec within 3.8 ns of clk rising, and dec_n follows through one kit inverter.
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports phi2]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {dec_n pd rst sel_long}]
set_input_delay -clock phi2 -max 3.85 [get_ports dec_n]
set_input_delay -clock phi2 -min 0.0 [get_ports dec_n]

# pd, rst and sel_long are asynchronous and enter through synchronisers or asynchronous set and reset
# pins. They keep a bound of a fifth of the period, and no hold check.
set_input_delay -clock phi2 0.0 [get_ports {pd rst sel_long}]
set_max_delay 2.0 -from [get_ports {pd rst sel_long}]
set_false_path -hold -from [get_ports {pd rst sel_long}]

# OUTPUTS
# tog selects the sampling branch in a kit NOR with phi1, one inverter away, and must settle before phi1
# rises. Every other output drives an analog block and must settle within 5 ns of the edge that read dec.
set_load 0.01 [all_outputs]
set_output_delay -clock phi1 -max 0.2 [get_ports tog]
set_output_delay -clock phi1 -min 0.0 [get_ports tog]
set outputs [get_ports {trk clamp sel_long_sh arm arm_side flag cal_done centre code[*]}]
set_output_delay -clock phi2 -max 1.0 $outputs
set_output_delay -clock phi2 -min 0.0 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
