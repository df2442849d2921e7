// Stimulus that runs morpeak_logic at the power bench's event rate and dumps its activity.
`timescale 1ns/1ps

module power_activity;

  localparam real LSB_MV      = 0.5;
  localparam real ARM_MV      = 2.5;
  localparam real OFFSET_MV   = 3.1;
  localparam real AMPLITUDE_MV = 120.0;  // 300 mV step through the shaper's gain
  localparam real PEAKING_NS  = 100.0;
  localparam real PERIOD_NS   = 303.0;
  localparam int  EVENTS      = 20;

  `include "morpeak_dut.svh"

  logic       phi1_raw = 1'b0;
  logic       phi1;

  // CLOCKS
  always begin
    #0.5 phi1_raw = 1'b1;
    #4.0 phi1_raw = 1'b0;
    #1.0 phi2_raw = 1'b1;
    #4.0 phi2_raw = 1'b0;
    #0.5;
  end

  assign phi1 = phi1_raw & ~pd;
  assign phi2 = phi2_raw & ~pd;

  // SHAPER OUTPUT
  bit      event_on = 1'b0;
  realtime event_start = 0;

  function automatic real input_mv();
    real t;
    if (clamp !== 1'b0 || !event_on) return 0.0;
    t = ($realtime - event_start) / PEAKING_NS;
    if (t <= 0.0) return 0.0;
    return AMPLITUDE_MV * t * $exp(1.0 - t);
  endfunction

  // DELAY LINE AND COMPARATOR
  real side_a_mv = 0.0;
  real side_b_mv = 0.0;

  always @(negedge phi1)
    if (tog === 1'b1) side_a_mv = input_mv();
    else              side_b_mv = input_mv();

  always @(posedge phi2) begin
    real diff;
    diff = side_a_mv - side_b_mv + OFFSET_MV;
    if (arm === 1'b1) diff += (arm_side === 1'b1) ? ARM_MV : -ARM_MV;
    #1.5 dec_n = ~(diff > (real'(code) - 63.5) * LSB_MV);
  end

  // SEQUENCE
  initial begin
    #1 pd = 1'b1;
    #40 pd = 1'b0;
    wait (cal_done === 1'b1);
    #200;

    // Only the steady state after the trim search is dumped, as the power bench averages it.
    $dumpfile("build/logic/power_activity.vcd");
    $dumpvars(0, dut);
    repeat (EVENTS) begin
      event_start = $realtime;
      event_on = 1'b1;
      #210 rst = 1'b1;
      event_on = 1'b0;
      #60 rst = 1'b0;
      #(PERIOD_NS - 270.0);
    end
    $dumpoff;
    $finish;
  end

endmodule
