// Real-number model of the morpeak channel around its own logic.
`timescale 1ns/1ps

module morpeak_channel (
  input  real  in,
  output real  hold,
  output logic flag,
  output logic cal_done,
  input  logic phi1,
  input  logic phi2,
  input  logic rst,
  input  logic sel_long,
  input  logic pd
);

  localparam real STEP_NS = 0.5;  // update step of buf and hold between events

  // PARAMETERS
  real tau11_short_ns, tau22_short_ns, tau21_short_ns;
  real tau11_long_ns, tau22_long_ns, tau21_long_ns;
  real gain_short, gain_long;
  real buffer_gain, buffer_level_v;
  real track_tau_ns, hold_step_v, hold_step_per_v, hold_droop_v_per_us;
  real offset_mv, parity_bias_mv, dac_lsb_mv, centre_mv, arming_mv;
  real decision_delay_ns, noise_mv;
  real boost_step_pct = 0.0;  // step of every unit current when the boost ends, +boost_step_pct=

  string parameter_file;
  string given_names[$];
  real   given_values[$];
  bit    given_taken[$];
  bit    loaded = 1'b0;

  // Every name in the file must be taken exactly once, so a missing or unknown name stops the run.
  task automatic take(input string name, output real value);
    int found;
    found = -1;
    foreach (given_names[i]) if (given_names[i] == name) found = i;
    if (found < 0) $fatal(1, "morpeak_channel: %s gives no %s", parameter_file, name);
    given_taken[found] = 1'b1;
    value = given_values[found];
  endtask

  task automatic read_parameters();
    string line, name, extra;
    real   value;
    int    file, fields, number;

    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "morpeak_channel: no +params=PATH");
    file = $fopen(parameter_file, "r");
    if (file == 0) $fatal(1, "morpeak_channel: cannot open %s", parameter_file);

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0) continue;
      if (fields != 2) $fatal(1, "morpeak_channel: %s line %0d is not 'name value': %s", parameter_file, number, line);
      foreach (given_names[i])
        if (given_names[i] == name) $fatal(1, "morpeak_channel: %s gives %s twice", parameter_file, name);
      given_names.push_back(name);
      given_values.push_back(value);
      given_taken.push_back(1'b0);
    end
    $fclose(file);

    take("tau11_short_ns", tau11_short_ns);
    take("tau22_short_ns", tau22_short_ns);
    take("tau21_short_ns", tau21_short_ns);
    take("tau11_long_ns", tau11_long_ns);
    take("tau22_long_ns", tau22_long_ns);
    take("tau21_long_ns", tau21_long_ns);
    take("gain_short", gain_short);
    take("gain_long", gain_long);
    take("buffer_gain", buffer_gain);
    take("buffer_level_v", buffer_level_v);
    take("track_tau_ns", track_tau_ns);
    take("hold_step_v", hold_step_v);
    take("hold_step_per_v", hold_step_per_v);
    take("hold_droop_v_per_us", hold_droop_v_per_us);
    take("offset_mv", offset_mv);
    take("parity_bias_mv", parity_bias_mv);
    take("dac_lsb_mv", dac_lsb_mv);
    take("centre_mv", centre_mv);
    take("arming_mv", arming_mv);
    take("decision_delay_ns", decision_delay_ns);
    take("noise_mv", noise_mv);

    foreach (given_names[i])
      if (!given_taken[i]) $fatal(1, "morpeak_channel: %s gives an unknown name %s", parameter_file, given_names[i]);
    if (tau11_short_ns <= 0.0 || tau22_short_ns <= 0.0 || tau21_short_ns <= 0.0 ||
        tau11_long_ns <= 0.0 || tau22_long_ns <= 0.0 || tau21_long_ns <= 0.0 || track_tau_ns <= 0.0)
      $fatal(1, "morpeak_channel: %s gives a time constant that is not positive", parameter_file);
    if (decision_delay_ns < 0.0 || noise_mv < 0.0)
      $fatal(1, "morpeak_channel: %s gives a negative decision delay or noise", parameter_file);

    // The block decks measure the DAC with the boost on, so its end step comes from the trim bench.
    if ($test$plusargs("boost_step_pct=") && !$value$plusargs("boost_step_pct=%f", boost_step_pct))
      $fatal(1, "morpeak_channel: +boost_step_pct is not a number");
  endtask

  // LOGIC
  logic       clk;           // phi2 through the power-down gate
  logic       sample_clock;  // phi1 through the power-down gate
  logic       dec = 1'b0;
  logic       trk, clamp, sel_long_sh, tog, arm, arm_side, centre;
  logic [6:0] code;

  assign clk          = phi2 & ~pd;
  assign sample_clock = phi1 & ~pd;

  morpeak_logic control (
    .phi2        (clk),
    .pd          (pd),
    .dec_n       (~dec),
    .rst         (rst),
    .sel_long    (sel_long),
    .trk         (trk),
    .clamp       (clamp),
    .sel_long_sh (sel_long_sh),
    .tog         (tog),
    .arm         (arm),
    .arm_side    (arm_side),
    .flag        (flag),
    .cal_done    (cal_done),
    .centre      (centre),
    .code        (code)
  );

  // SHAPER
  // Each input step V adds V to both modal sums m1 and m2, which decay as e^{s1 t} and e^{s2 t}, so that
  // sh = (m1 - m2) / (tau22 (s1 - s2)) is the sum of the steps' responses V (e^{s1 t} - e^{s2 t}) / (tau22 (s1 - s2)).
  logic    long_setting = 1'b0;  // the setting that the shaper's switches hold
  real     s1, s2, tau22;        // roots of s^2 + s (1/tau11 + 1/tau22 + 1/tau21) + 1/(tau11 tau22), per ns
  real     m1 = 0.0, m2 = 0.0;   // modal sums at mode_time, V
  realtime mode_time = 0.0;
  real     in_taken = 0.0;       // input level that C1 holds against cr

  task automatic set_roots();
    real tau11, tau21, b, c;
    tau11 = long_setting ? tau11_long_ns : tau11_short_ns;
    tau22 = long_setting ? tau22_long_ns : tau22_short_ns;
    tau21 = long_setting ? tau21_long_ns : tau21_short_ns;
    b = 1.0 / tau11 + 1.0 / tau22 + 1.0 / tau21;
    c = 1.0 / (tau11 * tau22);
    s1 = (-b + $sqrt(b * b - 4.0 * c)) / 2.0;
    s2 = (-b - $sqrt(b * b - 4.0 * c)) / 2.0;
  endtask

  task automatic advance_modes();
    m1 = m1 * $exp(s1 * ($realtime - mode_time));
    m2 = m2 * $exp(s2 * ($realtime - mode_time));
    mode_time = $realtime;
  endtask

  function automatic real shaper_out(input realtime t);
    return (m1 * $exp(s1 * (t - mode_time)) - m2 * $exp(s2 * (t - mode_time))) / (tau22 * (s1 - s2));
  endfunction

  // BUFFER
  real buffered;  // buf, the buffer's output

  function automatic real buffer_out(input realtime t);
    return buffer_level_v + buffer_gain * (long_setting ? gain_long : gain_short) * shaper_out(t);
  endfunction

  // SAMPLE-AND-HOLD
  // hold is brought up to date before every change of buf's course, so buf is linear between updates and
  // the tracking pole has an exact solution over each of them.
  realtime hold_time = 0.0;
  real     hold_buf;             // buf at hold_time
  bit      tracking = 1'b1;

  task automatic settle_hold();
    real span, slope, buf_now;
    span = $realtime - hold_time;
    buf_now = buffer_out($realtime);
    if (span > 0.0) begin
      if (tracking) begin
        slope = (buf_now - hold_buf) / span;
        hold = buf_now - slope * track_tau_ns
             + (hold - hold_buf + slope * track_tau_ns) * $exp(-span / track_tau_ns);
      end else begin
        hold = hold + hold_droop_v_per_us * span / 1.0e3;
      end
    end
    hold_time = $realtime;
    hold_buf = buf_now;
    buffered = buf_now;
  endtask

  // START
  initial begin
    read_parameters();
    set_roots();
    buffered = buffer_level_v;
    hold = buffer_level_v;
    hold_buf = buffer_level_v;
    in_taken = in;
    loaded = 1'b1;
    forever #(STEP_NS) settle_hold();
  end

  // INPUT STEPS
  // While the clamps are on, C1 takes up every change of in, and the response starts from zero.
  always @(in) if (loaded) begin
    settle_hold();
    if (clamp === 1'b0) begin
      advance_modes();
      m1 = m1 + (in - in_taken);
      m2 = m2 + (in - in_taken);
    end
    in_taken = in;
  end

  always @(clamp) if (loaded) begin
    settle_hold();
    if (clamp !== 1'b0) begin
      m1 = 0.0;
      m2 = 0.0;
      mode_time = $realtime;
    end
    in_taken = in;
    settle_hold();
  end

  // SETTING
  // The logic changes the setting only under the clamps. Outside them the node voltages cr and out carry
  // over into the new setting's modes.
  always @(sel_long_sh) if (loaded && (sel_long_sh === 1'b0 || sel_long_sh === 1'b1) && sel_long_sh !== long_setting) begin
    real out_v, cr_minus_out;
    settle_hold();
    advance_modes();
    out_v = shaper_out($realtime);
    cr_minus_out = (s1 * m1 - s2 * m2) / (s1 - s2);
    long_setting = sel_long_sh;
    set_roots();
    m2 = cr_minus_out - s1 * tau22 * out_v;
    m1 = m2 + tau22 * (s1 - s2) * out_v;
    settle_hold();
  end

  // trk's fall holds buf with a step that depends on the level. The held step is defined against buf
  // itself, so the tracking lag is not added to it.
  always @(trk) if (loaded) begin
    settle_hold();
    if (tracking && trk === 1'b0)
      hold = buffered + hold_step_v + hold_step_per_v * (buffered - buffer_level_v);
    tracking = trk !== 1'b0;
  end

  // DELAY LINE
  // phi1 samples buf onto branch A while tog is high and onto branch B while it is low.
  real sample_a, sample_b;

  initial begin
    wait (loaded);
    sample_a = buffer_level_v;
    sample_b = buffer_level_v;
  end

  always @(negedge sample_clock) if (loaded) begin
    settle_hold();
    if (tog === 1'b1) sample_a = buffered;
    else if (tog === 1'b0) sample_b = buffered;
  end

  // COMPARISON
  // dec is high when branch A carries more current than branch B, and each term is the worth of its
  // current in mV at the pair's input, counted towards A.
  int noise_seed = 20261224;

  // Every current of the DAC comes from the unit reference, so each one steps when cal_done ends the boost.
  // The steered difference is 2 code - 127 units, which is zero half-way between codes 63 and 64.
  function automatic real towards_a_mv();
    real total, unit;
    unit = cal_done ? 1.0 + boost_step_pct / 100.0 : 1.0;
    total = 1.0e3 * (sample_a - sample_b);
    total = total + offset_mv;                                          // offset at code 64, A over B: new minus old while A is new
    total = total - dac_lsb_mv * (real'(code) - 64.0);                  // a set bit sinks from db, so a higher code favours B
    total = total - (unit - 1.0) * dac_lsb_mv * (real'(code) - 63.5);   // the boost's end step on the steered difference
    if (centre) total = total - unit * centre_mv;                       // half unit on db, the side of the next code up
    total = total + (tog ? parity_bias_mv : -parity_bias_mv);           // the new sample reads high; tog high means A is new
    if (arm) total = total + unit * (arm_side ? arming_mv : -arming_mv); // arm_side high sinks from da
    if (noise_mv > 0.0) total = total + noise_mv * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    return total;
  endfunction

  // A latch that has not resolved when clk falls is reset with it, so dec then keeps the previous decision.
  // Icarus 13 gives wrong results for $isunknown of a concatenation, so the reduction XOR serves.
  always @(posedge clk) if (loaded && (^{code, tog, arm, arm_side, cal_done, centre}) !== 1'bx) begin : decide
    logic outcome;
    outcome = towards_a_mv() > 0.0;
    fork
      #(decision_delay_ns);
      @(negedge clk);
    join_any
    disable fork;
    if (clk === 1'b1) dec = outcome;
  end

  // pd clears the output latch.
  always @(posedge pd) dec = 1'b0;

endmodule
