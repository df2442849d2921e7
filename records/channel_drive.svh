// CONSTANTS
localparam real BASELINE_V   = 0.3;
localparam real EDGE_NS      = 5.0;   // input edges, as in the transistor benches
localparam int  EDGE_STEPS   = 10;
localparam real READOUT_SHORT_NS = 200.0;
localparam real READOUT_LONG_NS  = 400.0;
localparam real RST_DELAY_NS = 10.0;  // rst from 10 to 70 ns after the readout
localparam real RST_NS       = 60.0;
localparam real RETURN_NS    = 20.0;  // input back at the baseline 20 ns into rst
localparam real CAL_LIMIT_NS = 3000.0;

// CHANNEL
logic phi1 = 1'b0, phi2 = 1'b0, rst = 1'b0, sel_long = 1'b0, pd = 1'b0;
real  in_v = BASELINE_V;
real  hold;
logic flag, cal_done;

// phi1 high 0.5 to 4.5 ns and phi2 high 5.5 to 9.5 ns of each 10 ns, as in the transistor benches
always begin
  #0.5 phi1 = 1'b1;
  #4.0 phi1 = 1'b0;
  #1.0 phi2 = 1'b1;
  #4.0 phi2 = 1'b0;
  #0.5;
end

morpeak_channel model (
  .in       (in_v),
  .hold     (hold),
  .flag     (flag),
  .cal_done (cal_done),
  .phi1     (phi1),
  .phi2     (phi2),
  .rst      (rst),
  .sel_long (sel_long),
  .pd       (pd)
);

// INPUT EDGES
// An edge is a staircase of ten steps placed at the centres of its 0.5 ns parts, so the linear
// shaper sees the 5 ns ramp's own mean delay. The source resistance is not modelled. Edges that
// overlap add, since each one only adds its own parts.
task automatic move_input(input real change);
  fork
    begin
      #(EDGE_NS / EDGE_STEPS / 2.0);
      for (int part = 0; part < EDGE_STEPS; part++) begin
        in_v = in_v + change / EDGE_STEPS;
        if (part < EDGE_STEPS - 1) #(EDGE_NS / EDGE_STEPS);
      end
    end
  join_none
endtask

// WATCHES
// The branch that sampled last holds the new sample; first_a is the branch of the first sample
// after an event starts, and hold_new_a the new branch at the compare that cleared trk.
bit      new_is_a = 1'b0;
bit      awaiting_first = 1'b0;
bit      first_a = 1'b0;
bit      watching = 1'b0;
real     buf_peak_v = 0.0;
realtime buf_peak_time = 0.0;
realtime hold_time = -1.0;
bit      hold_new_a = 1'b0;

always @(negedge model.sample_clock) begin
  new_is_a = model.tog === 1'b1;
  if (awaiting_first) begin
    first_a = new_is_a;
    awaiting_first = 1'b0;
  end
end

always @(model.buffered)
  if (watching && model.buffered > buf_peak_v) begin
    buf_peak_v = model.buffered;
    buf_peak_time = $realtime;
  end

always @(negedge model.trk) if (pd === 1'b0) begin
  hold_time = $realtime;
  hold_new_a = new_is_a;
end

function automatic string branch(input bit a);
  return a ? "A" : "B";
endfunction

task automatic wait_until(input realtime t);
  if ($realtime < t) #(t - $realtime);
endtask

// POWER-UP
// pd must rise after the model has read its file at time zero, or the logic sees no reset edge.
task automatic power_up();
  if ($realtime < 1.0) #1;
  pd = 1'b1;
  #40;
  @(negedge phi2);
  #20 pd = 1'b0;
  fork
    wait (cal_done === 1'b1);
    #(CAL_LIMIT_NS);
  join_any
  disable fork;
  if (cal_done !== 1'b1) $fatal(1, "no cal_done within %0.0f ns of the power-down release", CAL_LIMIT_NS);
  #1;
endtask

// A rst pulse on its own, which also lets the shaper take a new setting
task automatic pulse_rst();
  rst = 1'b1;
  #(RST_NS) rst = 1'b0;
  #30;
endtask

// ALIGNMENT
// Starts at the phi2 fall after which branch A takes the next sample, then waits 0.5 ns plus
// offset_ns, so that an offset from 0 to 20 ns gives every phase of the clock on both parities.
task automatic align(input real offset_ns);
  forever begin
    @(negedge phi2);
    #0.1;
    if (model.tog === 1'b1) break;
  end
  #(0.4 + offset_ns);
endtask

function automatic real phase_of(input realtime t);
  return t - 10.0 * $floor(t / 10.0 + 1.0e-9);
endfunction

// ISOLATED EVENT
// One step, read out 200 ns after it (400 ns at the long setting), then rst with the input returned
// during it, as the transistor benches do, and 30 ns to the next step. The printed line holds raw
// volts for the script.
task automatic run_event(input string kind, input real amplitude_v, input bit long);
  realtime start, readout;
  logic    flag_before;
  string   setting;
  setting = long ? "long" : "short";
  start = $realtime;
  flag_before = flag;
  buf_peak_v = model.buffered;
  buf_peak_time = start;
  hold_time = -1.0;
  watching = 1'b1;
  awaiting_first = 1'b1;
  move_input(amplitude_v);

  readout = start + (long ? READOUT_LONG_NS : READOUT_SHORT_NS);
  wait_until(readout);
  watching = 1'b0;
  $display("%s setting=%s step_mv=%0.1f phase_ns=%0.2f first=%s hold_v=%0.9f bufpk_v=%0.9f flag=%0d flagpre=%0d hold_ns=%0.3f peak_ns=%0.3f hold_new=%s",
           kind, setting, 1.0e3 * amplitude_v, phase_of(start), branch(first_a), hold, buf_peak_v,
           flag === 1'b1, flag_before === 1'b1, hold_time < start ? -1.0 : hold_time - start, buf_peak_time - start,
           branch(hold_new_a));

  wait_until(readout + RST_DELAY_NS);
  rst = 1'b1;
  #(RETURN_NS) move_input(BASELINE_V - in_v);
  #(RST_NS - RETURN_NS) rst = 1'b0;
  #30;
endtask

task automatic print_baseline();
  $display("baseline bufbase_v=%0.9f holdbase_v=%0.9f code=%0d", model.buffered, hold, model.code);
endtask
