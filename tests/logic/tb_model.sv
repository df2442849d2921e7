// Self-checking bench of the channel's logic inside the real-number model.
`timescale 1ns/1ps

module tb_model;

  // CONSTANTS
  localparam int  SYNC_EDGES   = 2;
  localparam int  SETTLE_EDGES = 50;
  localparam int  BIT_EDGES    = 8;
  localparam int  SEARCH_EDGES = 56;
  localparam int  SEARCH_LIMIT = 64;
  localparam real BIAS_WAIT_NS = 500.0;  // the start-up row's bound on the bias reference
  localparam real CAPTURE_PCT  = 2.0;    // the function row's bound on the held peak, % of full scale
  localparam real BASELINE_V   = 0.3;
  localparam real HELD_TOL_V   = 1.0e-6;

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

  // SCORE
  int checks = 0;
  int failed = 0;
  int missed = 0;
  int monitor_errors = 0;
  bit below_range = 1'b0;  // a case below the specification's 100 mV steps: its failures are listed as misses

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok && below_range) missed++;
    else if (!ok) failed++;
    $display("%s %s", ok ? "pass" : below_range ? "MISS" : "FAIL", what);
  endtask

  task automatic monitor_error(input string what);
    monitor_errors++;
    if (monitor_errors <= 20) $display("MONITOR at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic check_monitor(input string scenario);
    check(monitor_errors == 0, $sformatf("%s: edge monitor, %0d rule errors", scenario, monitor_errors));
    monitor_errors = 0;
  endtask

  // TYPICAL COMPARATOR
  real lsb_mv, typical_offset_mv, typical_bias_mv, typical_noise_mv;

  task automatic set_comparator(input real offset_mv, input real bias_mv, input real noise_mv);
    model.offset_mv      = offset_mv;
    model.parity_bias_mv = bias_mv;
    model.noise_mv       = noise_mv;
  endtask

  // SHAPER REFERENCE
  // The step response's peak from equation 1, which the model's buf must follow at either setting.
  task automatic step_peak(input bit long, output real time_ns, output real value);
    real tau11, tau22, tau21, b, c, s1, s2;
    tau11 = long ? model.tau11_long_ns : model.tau11_short_ns;
    tau22 = long ? model.tau22_long_ns : model.tau22_short_ns;
    tau21 = long ? model.tau21_long_ns : model.tau21_short_ns;
    b = 1.0 / tau11 + 1.0 / tau22 + 1.0 / tau21;
    c = 1.0 / (tau11 * tau22);
    s1 = (-b + $sqrt(b * b - 4.0 * c)) / 2.0;
    s2 = (-b - $sqrt(b * b - 4.0 * c)) / 2.0;
    time_ns = $ln(s2 / s1) / (s1 - s2);
    value = model.buffer_gain * (long ? model.gain_long : model.gain_short)
          * ($exp(s1 * time_ns) - $exp(s2 * time_ns)) / (tau22 * (s1 - s2));
  endtask

  // DELAY LINE WATCH
  // The branch that sampled last holds the new sample, whatever the logic believes.
  bit new_is_a = 1'b0;
  bit compare_arm = 1'b0;

  always @(negedge model.sample_clock) new_is_a = model.tog === 1'b1;
  always @(posedge model.clk) compare_arm = model.arm === 1'b1;

  // EDGE MONITOR
  // Every clock the logic sees is checked against the rules of calibration and peak detection, with a
  // reference search fed by the decisions that the model made.
  int         edge_count = 0;
  int         edges_after_rise = 0;
  int         edges_after_fall = 1000;
  int         rising_run = 0;
  int         first_change_edge = 0;
  int         done_edge = 0;
  int         splits = 0;
  int         ties = 0;
  realtime    first_vote_time = 0.0;
  logic [6:0] reference_code = 7'b1000000;
  bit         reference_held = 1'b0;
  bit   [5:0] votes;

  always @(posedge pd) begin
    edge_count = 0;
    first_change_edge = 0;
    done_edge = 0;
    splits = 0;
    ties = 0;
    reference_code = 7'b1000000;
    reference_held = 1'b0;
  end

  always @(posedge rst) edges_after_rise = 0;
  always @(negedge rst) edges_after_fall = 0;

  always @(negedge model.clk) begin : edge_monitor
    logic       pre_arm, pre_trk, pre_flag, pre_cal, pre_clamp, pre_tog, pre_sel, pre_centre;
    logic [6:0] pre_code;
    bit         decision, rising, quiet, clean;
    int         search_edge, step, bit_number, first_votes, counted, half_votes;

    if (pd !== 1'b0) disable edge_monitor;
    pre_arm = model.arm;  pre_trk = model.trk;  pre_flag = flag;  pre_cal = cal_done;  pre_centre = model.centre;
    pre_clamp = model.clamp;  pre_tog = model.tog;  pre_sel = model.sel_long_sh;  pre_code = model.code;
    decision = model.dec;
    rising = decision == new_is_a;
    edge_count++;
    edges_after_rise++;
    edges_after_fall++;
    quiet = !rst && edges_after_fall >= 3;
    #0.2;
    if (pd !== 1'b0) disable edge_monitor;

    if ((^{model.trk, model.clamp, model.sel_long_sh, model.tog, model.arm, model.arm_side, flag, cal_done, model.centre,
           model.code}) === 1'bx)
      monitor_error("unknown output");
    if (model.arm_side !== ~model.tog) monitor_error("arm_side is not the inverse of tog");
    if (edge_count > SYNC_EDGES && model.tog === pre_tog) monitor_error("tog did not toggle");
    if (model.sel_long_sh !== pre_sel && !(pre_clamp && model.clamp)) monitor_error("setting changed outside the clamp");

    if (!pre_cal) begin
      if (model.arm !== cal_done) monitor_error("arm during calibration");
      if ((!cal_done && model.clamp !== 1'b1) || model.trk !== 1'b1 || flag !== 1'b0)
        monitor_error("clamp, trk or flag during calibration");
      if (model.code !== pre_code && first_change_edge == 0) first_change_edge = edge_count;

      // Reference search: steps 0 and 7 skip the compares after and on a code change, and steps 1 to 4
      // vote, two of each parity. Four votes that are neither unanimous nor one parity against the other
      // are decided again on six, with steps 5 and 6. Half the votes is a tie, which holds the trial code
      // with the lower bits clear and leaves the centring current off.
      search_edge = edge_count - SYNC_EDGES - SETTLE_EDGES;
      if (search_edge >= 1 && search_edge <= SEARCH_EDGES) begin
        step = (search_edge - 1) % BIT_EDGES;
        bit_number = 6 - (search_edge - 1) / BIT_EDGES;
        if (step == 1 && bit_number == 6) first_vote_time = $realtime - 0.2;
        if (step >= 1 && step <= 6) votes[step - 1] = decision;
        if (step == 7 && !reference_held) begin
          first_votes = votes[0] + votes[1] + votes[2] + votes[3];
          clean       = first_votes == 0 || first_votes == 4 || (first_votes == 2 && votes[0] == votes[2]);
          counted     = clean ? first_votes : first_votes + votes[4] + votes[5];
          half_votes  = clean ? 2 : 3;
          if (!clean) splits++;
          reference_code[bit_number] = counted >= half_votes;
          if (counted == half_votes) begin
            ties++;
            reference_held = 1'b1;
          end else if (bit_number > 0) begin
            reference_code[bit_number - 1] = 1'b1;
          end
        end
      end
      if (model.code !== reference_code)
        monitor_error($sformatf("code %b against the reference search's %b", model.code, reference_code));
      if (model.centre !== (cal_done & ~reference_held))
        monitor_error($sformatf("centre %b with cal_done %b and the reference search's tie %b", model.centre, cal_done,
                                reference_held));
      if (cal_done) done_edge = edge_count;
      rising_run = 0;
    end else begin
      if (!cal_done) monitor_error("cal_done fell");
      if (model.code !== pre_code) monitor_error("code moved after calibration");
      if (model.centre !== pre_centre) monitor_error("centre moved after calibration");
      if (!quiet) begin
        rising_run = 0;
        if (rst && edges_after_rise >= 3 &&
            (model.trk !== 1'b1 || flag !== 1'b0 || model.arm !== 1'b0 || model.clamp !== 1'b1))
          monitor_error("outputs during rst");
      end else begin
        if (model.clamp !== 1'b0) monitor_error("clamp on outside rst");
        if (pre_arm) begin
          rising_run = rising ? rising_run + 1 : 0;
          if (!compare_arm) monitor_error("arming decision taken without the arming current");
          if (model.arm !== (rising_run < 2)) monitor_error("arm not cleared exactly on the second rising decision");
          if (rising_run >= 2) rising_run = 0;
          if (model.trk !== 1'b1 || flag !== 1'b0) monitor_error("hold or flag while idle");
        end else if (pre_trk) begin
          if (model.trk !== rising) monitor_error("trk not cleared exactly on the first falling decision");
          if (model.arm !== 1'b0 || flag !== 1'b0) monitor_error("arm or flag while armed");
        end else if (!pre_flag) begin
          if (flag !== 1'b1) monitor_error("flag not raised one clock after the hold");
          if (model.trk !== 1'b0 || model.arm !== 1'b0) monitor_error("trk or arm after the hold");
        end else if (flag !== 1'b1 || model.trk !== 1'b0 || model.arm !== 1'b0) begin
          monitor_error("held state left without rst");
        end
      end
    end
  end

  // CLAMP ON RST
  always @(posedge rst) begin
    #0.2;
    if (!pd && model.clamp !== 1'b1) monitor_error("clamp not set at once by rst");
  end

  // ARMING CURRENT UNDER THE CLAMP
  always @(model.arm or model.clamp) begin
    #0;
    if (model.arm === 1'b1 && model.clamp !== 1'b0) monitor_error("arm on while the clamp is on");
  end

  // The shaper's switches must move only while its nodes are clamped.
  always @(model.long_setting) if (model.clamp !== 1'b1) monitor_error("the shaper's setting moved outside the clamps");

  // PULSE WATCH
  bit      event_on = 1'b0;
  realtime event_start = 0.0;
  real     peak_v = 0.0;
  realtime peak_time = 0.0;
  real     calibration_excursion = 0.0;  // largest |buf - level| while cal_done is low
  realtime hold_time = -1.0;
  real     buf_at_hold, hold_after_step;

  always @(model.buffered) begin
    if (event_on && model.buffered > peak_v) begin
      peak_v = model.buffered;
      peak_time = $realtime;
    end
    if (cal_done === 1'b0 && !pd && absolute(model.buffered - model.buffer_level_v) > calibration_excursion)
      calibration_excursion = absolute(model.buffered - model.buffer_level_v);
  end

  // The model updates buf and hold at trk's fall, so they are read just after it.
  always @(negedge model.trk) if (pd === 1'b0) begin
    #0.001;
    hold_time = $realtime - 0.001;
    buf_at_hold = model.buffered;
    hold_after_step = model.hold;
  end

  // HELPERS
  real full_scale_v = 0.2;

  function automatic real held_step(input real level_v);
    return model.hold_step_v + model.hold_step_per_v * (level_v - model.buffer_level_v);
  endfunction

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  task automatic wait_until(input realtime t);
    if ($realtime < t) #(t - $realtime);
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(negedge phi2);
    #0.5;
  endtask

  function automatic bit idle();
    return model.trk === 1'b1 && flag === 1'b0 && model.arm === 1'b1 && model.clamp === 1'b0;
  endfunction

  // POWER-UP
  // pd is released near a falling phi2, release_ns from it, and the calibration is checked edge by edge.
  task automatic power_up(input real release_ns, input string label);
    realtime released;
    pd = 1'b1;
    #40;
    @(negedge phi2);
    #(20.0 + release_ns);
    released = $realtime;
    calibration_excursion = 0.0;
    pd = 1'b0;
    fork
      wait (cal_done === 1'b1);
      #3000;
    join_any
    disable fork;
    #1;
    check(cal_done === 1'b1 && done_edge == SYNC_EDGES + SETTLE_EDGES + SEARCH_EDGES,
          $sformatf("%s: cal_done at edge %0d after the release, expected %0d", label, done_edge,
                    SYNC_EDGES + SETTLE_EDGES + SEARCH_EDGES));
    check(done_edge - SYNC_EDGES - SETTLE_EDGES <= SEARCH_LIMIT,
          $sformatf("%s: search over in %0d clocks, limit %0d", label, done_edge - SYNC_EDGES - SETTLE_EDGES, SEARCH_LIMIT));
    // A tie on the first bit holds code 64, so the code never moves.
    check(first_change_edge == SYNC_EDGES + SETTLE_EDGES + BIT_EDGES || (first_change_edge == 0 && ties == 1 && model.code === 7'd64),
          $sformatf("%s: first code change at edge %0d, expected %0d after the bias wait", label, first_change_edge,
                    SYNC_EDGES + SETTLE_EDGES + BIT_EDGES));
    check(first_vote_time - released >= BIAS_WAIT_NS,
          $sformatf("%s: first vote %0.1f ns after the release, at least %0.1f ns", label, first_vote_time - released, BIAS_WAIT_NS));
  endtask

  task automatic check_power_down(input string label);
    check(flag === 1'b0 && cal_done === 1'b0 && model.code === 7'b1000000 && model.trk === 1'b1 &&
          model.clamp === 1'b1 && model.arm === 1'b0 && model.dec === 1'b0,
          $sformatf("%s: pd resets flag %b, cal_done %b, code %0d, trk %b, clamp %b, arm %b, dec %b at once",
                    label, flag, cal_done, model.code, model.trk, model.clamp, model.arm, model.dec));
  endtask

  task automatic check_code_cancels(input string label);
    real cancel_code;
    cancel_code = clip(64.0 + model.offset_mv / lsb_mv, 0.0, 127.0);
    check(absolute(real'(model.code) - cancel_code) <= 1.0,
          $sformatf("%s: code %0d, the offset is cancelled at %0.2f", label, model.code, cancel_code));
  endtask

  // EVENT IN A SAMPLE
  // The sample taken in the clock of the given edge is moved from the trial's own residual to 1 mV
  // beyond the threshold, so that both compares that read it flip.
  task automatic spoil_sample(input int edge_number);
    real shift_mv;
    @(negedge pd);
    wait (edge_count == edge_number - 1);
    @(negedge model.sample_clock);
    #0.001;
    shift_mv = model.offset_mv - lsb_mv * (real'(model.code) - 64.0);
    shift_mv = shift_mv > 0.0 ? -(shift_mv + 1.0) : 1.0 - shift_mv;
    if (model.tog === 1'b1) model.sample_a = model.sample_a + 1.0e-3 * shift_mv;
    else model.sample_b = model.sample_b - 1.0e-3 * shift_mv;
  endtask

  // EVENTS
  task automatic start_event(input real amplitude_v, input real phase_ns);
    @(negedge phi2);
    #(0.5 + phase_ns);
    event_start = $realtime;
    peak_v = model.buffered;
    peak_time = $realtime;
    hold_time = -1.0;
    event_on = 1'b1;
    in_v = BASELINE_V + amplitude_v;
  endtask

  // Readout 200 ns after the step (400 ns at the long setting), rst 10 to 70 ns after it, and the input
  // back at the baseline during rst.
  task automatic finish_event(input realtime readout);
    event_on = 1'b0;
    wait_until(readout + 10.0);
    rst = 1'b1;
    #20 in_v = BASELINE_V;
    #40 rst = 1'b0;
    #30;
  endtask

  task automatic run_event(input real amplitude_v, input real phase_ns, input bit long, input bit capture,
                           input string label);
    realtime readout;
    real     expected_time, expected_peak, expected_hold;
    step_peak(long, expected_time, expected_peak);
    expected_peak = expected_peak * amplitude_v;

    check(idle(), $sformatf("%s: idle before the step (trk %b, flag %b, arm %b, clamp %b)",
                            label, model.trk, flag, model.arm, model.clamp));
    start_event(amplitude_v, phase_ns);
    readout = event_start + (long ? 400.0 : 200.0);
    wait_until(readout);
    event_on = 1'b0;

    check(absolute(peak_time - event_start - expected_time) <= 1.0 &&
          absolute(peak_v - model.buffer_level_v - expected_peak) <= 1.0e-4 * full_scale_v,
          $sformatf("%s: buf peaks %0.3f mV at %0.1f ns, the %s setting's %0.3f mV at %0.1f ns", label,
                    1.0e3 * (peak_v - model.buffer_level_v), peak_time - event_start, long ? "long" : "short",
                    1.0e3 * expected_peak, expected_time));
    check(hold_time > event_start && model.trk === 1'b0 && flag === 1'b1,
          $sformatf("%s: held %0.1f ns after the step and flagged at readout (trk %b, flag %b)",
                    label, hold_time - event_start, model.trk, flag));
    if (hold_time > event_start) begin
      expected_hold = buf_at_hold + held_step(buf_at_hold) + model.hold_droop_v_per_us * (readout - hold_time) / 1.0e3;
      check(absolute(hold - expected_hold) <= HELD_TOL_V,
            $sformatf("%s: hold %0.4f mV from the baseline, buf at trk's fall with the held step and droop gives %0.4f mV",
                      label, 1.0e3 * (hold - model.buffer_level_v), 1.0e3 * (expected_hold - model.buffer_level_v)));
      if (capture)
        check(100.0 * (peak_v - buf_at_hold) / full_scale_v <= CAPTURE_PCT,
              $sformatf("%s: buf at trk's fall %0.3f %%FS below the buf peak, %0.1f ns after it, limit %0.1f %%FS",
                        label, 100.0 * (peak_v - buf_at_hold) / full_scale_v, hold_time - peak_time, CAPTURE_PCT));
    end

    finish_event(readout);
    check(idle() && absolute(hold - model.buffered) < 0.1e-3,
          $sformatf("%s: idle after rst (trk %b, flag %b, arm %b, clamp %b), hold on buf within %0.4f mV",
                    label, model.trk, flag, model.arm, model.clamp, 1.0e3 * absolute(hold - model.buffered)));
  endtask

  // SCENARIOS
  real release_phases[] = '{-3.0, -0.3, -0.02, 0.0, 0.02, 0.3, 3.0};
  real offsets_lsb[]    = '{-70.0, -40.3, -13.6, -2.5, -0.6, -0.2, 0.3, 0.7, 1.5, 9.2, 31.6, 58.4, 70.0};
  real amplitudes[]     = '{0.5, 0.1, 0.2, 0.3, 0.4};
  real phases[]         = '{0.0, 2.5, 5.0, 7.5};
  real rst_phases[]     = '{0.4, 2.5, 5.9, 6.1, 8.0, 9.9};  // after a falling phi2, which rises again 6 ns later
  real late_moves[]     = '{34.0, 27.0, 23.0, 17.0, 13.0, 7.0, 3.0};

  initial begin
    int         plain_code, events_code, quiet_code;
    real        residual;

    // the model reads its file at time zero, and pd must rise after it, or the reset sees no edge
    #1;
    lsb_mv = model.dac_lsb_mv;
    typical_offset_mv = model.offset_mv;
    typical_bias_mv = model.parity_bias_mv;
    typical_noise_mv = model.noise_mv;

    // 1 POWER-UP RELEASE AND BIAS WAIT
    set_comparator(typical_offset_mv, 0.0, 0.0);
    foreach (release_phases[i]) begin
      power_up(release_phases[i], $sformatf("1 power-up, release %0.2f ns from phi2's fall", release_phases[i]));
      check_code_cancels($sformatf("1 power-up, release %0.2f ns", release_phases[i]));
      check_monitor($sformatf("1 power-up, release %0.2f ns", release_phases[i]));
    end
    plain_code = model.code;

    // 2 SEARCH OVER THE TRIM RANGE
    // Without noise or parity bias the search alone leaves 0 to 1 LSB of offset, on the side of A.
    foreach (offsets_lsb[i]) begin
      string label;
      label = $sformatf("2 search, offset %0.1f LSB", offsets_lsb[i]);
      set_comparator(offsets_lsb[i] * lsb_mv, 0.0, 0.0);
      power_up(0.0, label);
      check_code_cancels(label);
      residual = model.offset_mv - lsb_mv * (real'(model.code) - 64.0);
      if (offsets_lsb[i] > -64.0 && offsets_lsb[i] < 63.0)
        check(residual > 0.0 && residual <= lsb_mv,
              $sformatf("%s: %0.3f mV left at code %0d, within 0 and %0.3f", label, residual, model.code, lsb_mv));
      check(ties == 0 && splits == 0 && model.centre === 1'b1,
            $sformatf("%s: %0d ties, %0d splits, centring current %b", label, ties, splits, model.centre));
      check_monitor(label);
    end

    // 3 TIES
    // A parity bias of 0.6 LSB puts the trial of code 69 between the two parities' thresholds, so each
    // parity votes its own way. The tie holds code 69 and leaves the centring current off.
    set_comparator(5.05 * lsb_mv, 0.6 * lsb_mv, 0.0);
    power_up(0.0, "3 tie on the last bit");
    residual = model.offset_mv - lsb_mv * (real'(model.code) - 64.0);
    check(model.code === 7'd69 && ties == 1 && splits == 0 && model.centre === 1'b0,
          $sformatf("3 tie on the last bit: code %0d, %0d ties, %0d splits, centring current %b", model.code, ties,
                    splits, model.centre));
    check(absolute(residual) < model.parity_bias_mv,
          $sformatf("3 tie on the last bit: mean of the parities %0.3f mV, within the bias %0.3f mV", residual,
                    model.parity_bias_mv));
    check_monitor("3 tie on the last bit");

    // With a bias of 0.95 LSB the first trial ties already. The lower bits must stay clear, though the
    // trial of code 65 would tie as well.
    set_comparator(0.9 * lsb_mv, 0.95 * lsb_mv, 0.0);
    power_up(0.0, "3 tie on the first bit");
    check(model.code === 7'd64 && ties == 1 && model.centre === 1'b0,
          $sformatf("3 tie on the first bit: code %0d, %0d ties, centring current %b", model.code, ties, model.centre));
    check_monitor("3 tie on the first bit");

    // 3 SPLITS
    // An event that reaches buf through the clamps spoils one sample, which moves two consecutive compares
    // alike, one of each parity. Each bit gets such a sample at each of its first four votes, and the
    // split must be decided again to the code of the quiet search.
    set_comparator(7.37 * lsb_mv, 0.0, 0.0);
    power_up(0.0, "3 quiet search");
    quiet_code = model.code;
    for (int bit_number = 6; bit_number >= 0; bit_number--)
      for (int step = 1; step <= 4; step++) begin
        string label;
        label = $sformatf("3 split by an event, bit %0d, vote %0d", bit_number, step);
        fork
          power_up(0.0, label);
          spoil_sample(SYNC_EDGES + SETTLE_EDGES + (6 - bit_number) * BIT_EDGES + step + 1);
        join
        check(model.code === quiet_code && splits == 1 && ties == 0 && model.centre === 1'b1,
              $sformatf("%s: code %0d against %0d, %0d splits, %0d ties, centring current %b", label, model.code,
                        quiet_code, splits, ties, model.centre));
        check_monitor(label);
      end

    // Noise of 0.5 LSB with the offset on a code's threshold gives splits on the last bits.
    for (int run = 1; run <= 3; run++) begin
      string label;
      label = $sformatf("3 split by noise, run %0d", run);
      set_comparator(10.0 * lsb_mv, 0.0, 0.5 * lsb_mv);
      power_up(0.0, label);
      check(splits >= 1, $sformatf("%s: split votes taken again, %0d", label, splits));
      check(model.code === reference_code,
            $sformatf("%s: code %0d, reference search %0d", label, model.code, reference_code));
      check_code_cancels(label);
      check_monitor(label);
    end

    // 4 EVENT DURING THE SEARCH
    // The clamps hold the shaper through calibration, so a step then must leave buf and the trim alone.
    set_comparator(typical_offset_mv, 0.0, 0.0);
    fork
      power_up(0.0, "4 500 mV step during the search");
      begin
        wait (edge_count == 70);
        in_v = BASELINE_V + 0.5;
        wait (edge_count == 95);
        in_v = BASELINE_V;
      end
    join
    check(model.code == plain_code && calibration_excursion < 1.0e-9,
          $sformatf("4 step during the search: code %0d against %0d without it, buf moved %0.3g V", model.code,
                    plain_code, calibration_excursion));
    check_monitor("4 step during the search");

    // A step that is still high when calibration ends is taken up by C1 and returns during the next rst.
    fork
      power_up(0.0, "4 500 mV step across the end of calibration");
      begin
        wait (edge_count == 90);
        in_v = BASELINE_V + 0.5;
      end
    join
    peak_v = model.buffered;
    event_on = 1'b1;
    wait_edges(30);
    event_on = 1'b0;
    check(model.code == plain_code && absolute(peak_v - model.buffer_level_v) < 1.0e-9 && idle(),
          $sformatf("4 step across the end of calibration: code %0d against %0d, buf %0.3g V from its level, idle %b",
                    model.code, plain_code, peak_v - model.buffer_level_v, idle()));
    finish_event($realtime);
    check(idle() && absolute(model.buffered - model.buffer_level_v) < 1.0e-9,
          "4 step across the end of calibration: idle at the level after the rst that returns the input");
    check_monitor("4 step across the end of calibration");

    // 5 EVENTS, SHORT SETTING
    // The typical comparator, without noise, so that each capture is repeatable.
    set_comparator(typical_offset_mv, typical_bias_mv, 0.0);
    power_up(0.0, "5 events, power-up");
    events_code = model.code;
    wait_edges(5);
    run_event(0.5, 0.0, 1'b0, 1'b0, "5 full scale");
    full_scale_v = peak_v - model.buffer_level_v;
    check(full_scale_v > 0.1 && full_scale_v < 0.3,
          $sformatf("5 full scale: buf peak %0.2f mV above its level at a 500 mV step", 1.0e3 * full_scale_v));
    foreach (amplitudes[i])
      foreach (phases[j])
        run_event(amplitudes[i], phases[j], 1'b0, 1'b1,
                  $sformatf("5 event %0.0f mV, phase %0.1f ns", 1.0e3 * amplitudes[i], phases[j]));
    check_monitor("5 events");

    // Against the arming current: a 5 mV step rises by less than it in a clock and must not arm, while
    // 40 mV must.
    start_event(0.005, 1.0);
    wait_until(event_start + 200.0);
    check(model.arm === 1'b1 && model.trk === 1'b1 && flag === 1'b0,
          $sformatf("5 event 5 mV: still armed and tracking (arm %b, trk %b, flag %b)", model.arm, model.trk, flag));
    finish_event($realtime);
    below_range = 1'b1;
    run_event(0.04, 1.0, 1'b0, 1'b1, "5 event 40 mV");
    below_range = 1'b0;
    check_monitor("5 small events");

    // With the typical decision noise
    set_comparator(typical_offset_mv, typical_bias_mv, typical_noise_mv);
    foreach (phases[j])
      run_event(0.3, phases[j], 1'b0, 1'b1, $sformatf("5 event 300 mV with noise, phase %0.1f ns", phases[j]));
    check_monitor("5 events with noise");
    set_comparator(typical_offset_mv, typical_bias_mv, 0.0);

    // 6 RST
    // rst while the pulse still rises: clamp at once, back to tracking, and no flag afterwards.
    start_event(0.3, 3.0);
    wait_until(event_start + 40.0);
    check(model.arm === 1'b0 && model.trk === 1'b1, "6 rst during the rise: arming current off and tracking before rst");
    rst = 1'b1;
    #0.2;
    check(model.clamp === 1'b1 && model.arm === 1'b0 && absolute(model.buffered - model.buffer_level_v) < 1.0e-9,
          $sformatf("6 rst during the rise: clamp %b, arm %b and buf back at its level at once", model.clamp, model.arm));
    #20 in_v = BASELINE_V;
    #40 rst = 1'b0;
    event_on = 1'b0;
    wait_edges(3);
    check(idle(), "6 rst during the rise: idle after rst");
    wait_edges(30);
    check(idle(), "6 rst during the rise: no hold or flag afterwards");

    // rst at every phase of the clock after a held event
    foreach (rst_phases[i]) begin
      start_event(0.2, 1.0);
      wait (flag === 1'b1);
      @(negedge phi2);
      #(rst_phases[i]) rst = 1'b1;
      #0.2;
      check(model.clamp === 1'b1 && model.arm === 1'b0,
            $sformatf("6 rst %0.1f ns after phi2's fall: clamp at once", rst_phases[i]));
      wait_edges(3);
      check(model.trk === 1'b1 && flag === 1'b0 && model.arm === 1'b0 && model.clamp === 1'b1,
            $sformatf("6 rst %0.1f ns after phi2's fall: tracking, flag cleared, disarmed under the clamp", rst_phases[i]));
      in_v = BASELINE_V;
      event_on = 1'b0;
      #40 rst = 1'b0;
      wait_edges(3);
      check(idle(), $sformatf("6 rst %0.1f ns after phi2's fall: idle after rst", rst_phases[i]));
      wait_edges(5);
    end

    // a hold of a microsecond before rst, since peak detection gets no clock between flag and rst
    start_event(0.3, 4.4);
    wait (flag === 1'b1);
    wait_until($realtime + 1000.0);
    check(flag === 1'b1 && model.trk === 1'b0 &&
          absolute(hold - (buf_at_hold + held_step(buf_at_hold) + model.hold_droop_v_per_us * ($realtime - hold_time) / 1.0e3)) <= HELD_TOL_V,
          $sformatf("6 hold of 1 us: flag %b, trk %b, hold %0.4f mV from the baseline after its droop", flag, model.trk,
                    1.0e3 * (hold - model.buffer_level_v)));
    finish_event($realtime);
    check(idle(), "6 hold of 1 us: idle after rst");
    check_monitor("6 rst");

    // 7 SETTING
    // sel_long rises outside rst: the shaper keeps the short setting until the next rst holds the clamps.
    sel_long = 1'b1;
    wait_edges(30);
    check(model.sel_long_sh === 1'b0, "7 sel_long outside rst: setting held");
    run_event(0.3, 2.0, 1'b0, 1'b1, "7 first event after sel_long rose");
    check(model.sel_long_sh === 1'b1, "7 sel_long: long setting taken during the readout's rst");
    foreach (amplitudes[i])
      run_event(amplitudes[i], phases[i % 4], 1'b1, 1'b1,
                $sformatf("7 event %0.0f mV, long setting, phase %0.1f ns", 1.0e3 * amplitudes[i], phases[i % 4]));

    // sel_long falls during a long event: this event stays long, the next one is short.
    fork
      run_event(0.3, 6.0, 1'b1, 1'b1, "7 event with sel_long falling about 100 ns after the step");
      begin
        #110 sel_long = 1'b0;
      end
    join
    check(model.sel_long_sh === 1'b0, "7 sel_long fell: short setting taken during the readout's rst");
    run_event(0.3, 6.0, 1'b0, 1'b1, "7 event after sel_long fell");

    // sel_long moves in the last clocks of rst: the setting may follow only on an edge that keeps the clamps on.
    foreach (late_moves[i]) begin
      string label;
      label = $sformatf("7 sel_long moved %0.1f ns before rst falls", late_moves[i]);
      start_event(0.2, 1.0);
      wait (flag === 1'b1);
      wait_edges(2);
      event_on = 1'b0;
      rst = 1'b1;
      #20 in_v = BASELINE_V;
      #(40.0 - late_moves[i]) sel_long = ~sel_long;
      #(late_moves[i]) rst = 1'b0;
      wait_edges(5);
      check(idle(), $sformatf("%s: idle after rst", label));
      rst = 1'b1;
      #60 rst = 1'b0;
      wait_edges(5);
      check(model.sel_long_sh === sel_long && model.long_setting === sel_long,
            $sformatf("%s: setting %b after the next rst, sel_long %b", label, model.sel_long_sh, sel_long));
      check_monitor(label);
    end
    sel_long = 1'b0;
    rst = 1'b1;
    #60 rst = 1'b0;
    wait_edges(5);

    // sel_long high at power-up is taken during calibration.
    sel_long = 1'b1;
    power_up(0.0, "7 power-up with sel_long high");
    check(model.sel_long_sh === 1'b1, "7 power-up with sel_long high: long setting taken during calibration");
    wait_edges(5);
    run_event(0.3, 2.0, 1'b1, 1'b1, "7 event after a power-up with sel_long high");
    sel_long = 1'b0;
    run_event(0.3, 2.0, 1'b1, 1'b1, "7 event after sel_long fell outside rst");
    run_event(0.3, 2.0, 1'b0, 1'b1, "7 next event");
    check_monitor("7 setting");

    // 8 POWER-DOWN
    // pd while the pulse rises, after arming
    start_event(0.3, 5.0);
    wait_until(event_start + 60.0);
    pd = 1'b1;
    #0.2;
    check_power_down("8 pd during an event");
    check(absolute(model.buffered - model.buffer_level_v) < 1.0e-9, "8 pd during an event: buf back at its level at once");
    #5;
    check(absolute(hold - model.buffered) < 0.1e-3, "8 pd during an event: hold back on buf 5 ns later");
    event_on = 1'b0;
    #20 in_v = BASELINE_V;
    power_up(0.3, "8 power-up after pd during an event");
    check(model.code == events_code, $sformatf("8 pd during an event: code %0d again", model.code));
    wait_edges(5);
    run_event(0.3, 0.0, 1'b0, 1'b1, "8 event after pd");

    // pd while flagged
    start_event(0.3, 7.0);
    wait (flag === 1'b1);
    wait_edges(2);
    pd = 1'b1;
    #0.2;
    check_power_down("8 pd while flagged");
    in_v = BASELINE_V;
    event_on = 1'b0;

    // pd during the search, 30 clocks into it
    pd = 1'b1;
    #40;
    @(negedge phi2);
    #20 pd = 1'b0;
    wait (edge_count == SYNC_EDGES + SETTLE_EDGES + 30);
    #3.0 pd = 1'b1;
    #0.2 check_power_down("8 pd during the search");
    #100;
    power_up(3.0, "8 power-up after pd during the search");
    check(model.code == events_code, $sformatf("8 pd during the search: code %0d again", model.code));
    wait_edges(5);
    run_event(0.3, 0.0, 1'b0, 1'b1, "8 event after pd during the search");
    check_monitor("8 power-down");

    $display("%0d checks, %0d failed, %0d listed misses below the specification's range", checks, failed, missed);
    $display("failures = %0d", failed);
    $display("misses = %0d", missed);
    $finish;
  end

  // A bench that stalls counts as failed.
  initial begin
    #200000;
    $display("FAIL the bench did not finish within 200 us");
    $display("failures = %0d", failed + 1);
    $finish;
  end

endmodule
