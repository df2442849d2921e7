// Residual comparator offset of the real-number model after the start-up trim, over drawn offsets.
`timescale 1ns/1ps

module record_trim;

  `include "channel_drive.svh"

  // The ramp is the trim bench's baseline ramp, -2.5 to +2.5 mV over 300 ns, so each parity is read
  // in steps of 0.33 mV, and its first two clocks are not read.
  localparam real SPAN_MV     = 2.5;
  localparam real RAMP_NS     = 300.0;
  localparam int  SKIP_CLOCKS = 2;
  localparam real READ_NS     = 9.4;   // into the clock, while phi2 is high and dec has settled

  // SETTINGS
  int  seed = 1;
  int  draws = 300;
  real sigma_mv = 4.9;
  real bias_mv, boost_step_pct;

  // RAMP ON BRANCH A
  // The model has a single input, so the bench adds the ramp's difference to branch A's sample just
  // after the model takes it, as the trim bench drives ina apart from the other branch's input.
  bit      ramping = 1'b0;
  realtime ramp_start = 0.0;
  real     held_difference_mv = 0.0;

  function automatic real difference_mv(input realtime t);
    return -SPAN_MV + 2.0 * SPAN_MV * (t - ramp_start) / RAMP_NS;
  endfunction

  always @(negedge model.sample_clock) if (ramping && model.tog === 1'b1) begin
    #0.001;
    held_difference_mv = difference_mv($realtime);
    model.sample_a = model.sample_a + 1.0e-3 * held_difference_mv;
  end

  // FIRST VOTE'S PARITY
  // The search's first vote reads the compare whose new sample the watch saw last.
  bit first_a_new = 1'b0;

  always @(negedge model.clk)
    if (model.control.searching === 1'b1 && model.control.step === 3'd1 && model.control.bit_index === 3'd6)
      first_a_new = new_is_a;

  // THE SEARCH BEFORE
  // The search of c374109 on the model's own comparator terms: step 0 ignores the compare after a code
  // change, steps 1 to 3 vote on parities P, Q and P, and a split is voted again on steps 4 to 6 (Q, P
  // and Q). Its channel drove the centring current from cal_done, so the current is always on after it.
  int reference_seed;

  function automatic bit old_vote(input int code, input bit a_new, input real offset_mv, input real noise_mv);
    real total;
    total = offset_mv - model.dac_lsb_mv * (real'(code) - 64.0) + (a_new ? bias_mv : -bias_mv);
    if (noise_mv > 0.0) total = total + noise_mv * $dist_normal(reference_seed, 0, 1000000) / 1.0e6;
    return total > 0.0;
  endfunction

  function automatic int old_search(input real offset_mv, input real noise_mv);
    logic [6:0] code;
    int         first, second;
    code = 7'b1000000;
    for (int bit_number = 6; bit_number >= 0; bit_number--) begin
      first = 0;
      second = 0;
      for (int step = 1; step <= 6; step++)
        if (old_vote(code, first_a_new ^ step[0] ^ 1'b1, offset_mv, noise_mv)) begin
          if (step <= 3) first++;
          else second++;
        end
      code[bit_number] = (first == 1 || first == 2) ? second >= 2 : first >= 2;
      if (bit_number > 0) code[bit_number - 1] = 1'b1;
    end
    return code;
  endfunction

  // TERMS AFTER THE SEARCH
  // The model's comparator once cal_done has ended the boost, as the mean of the two parities.
  function automatic real mean_terms_mv(input real offset_mv, input int code, input bit centre);
    real unit;
    unit = 1.0 + boost_step_pct / 100.0;
    return offset_mv - model.dac_lsb_mv * (real'(code) - 64.0) - (unit - 1.0) * model.dac_lsb_mv * (real'(code) - 63.5)
           - (centre ? unit * model.centre_mv : 0.0);
  endfunction

  initial begin
    real offset_mv, noise_mv, terms_mv;
    int  before_code;

    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("sigma_mv=%f", sigma_mv));
    if (!$value$plusargs("bias_mv=%f", bias_mv)) $fatal(1, "no +bias_mv, the parity bias to run at");
    if (!$value$plusargs("boost_step_pct=%f", boost_step_pct)) $fatal(1, "no +boost_step_pct, the boost's end step");
    if (draws < 1 || sigma_mv < 0.0 || bias_mv < 0.0) $fatal(1, "draws must be positive, and sigma and bias not negative");
    reference_seed = seed + 1000;
    #1;
    model.parity_bias_mv = bias_mv;
    noise_mv = model.noise_mv;
    $display("settings seed=%0d draws=%0d sigma_mv=%0.4f noise_mv=%0.4f bias_mv=%0.4f boost_step_pct=%0.3f", seed, draws,
             sigma_mv, noise_mv, bias_mv, model.boost_step_pct);

    for (int number = 1; number <= draws; number++) begin
      offset_mv = sigma_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
      model.offset_mv = offset_mv;
      model.noise_mv = noise_mv;
      power_up();

      before_code = old_search(offset_mv, noise_mv);
      terms_mv = mean_terms_mv(offset_mv, before_code, 1'b1);
      $display("before number=%0d code=%0d terms_a_mv=%0.5f terms_b_mv=%0.5f", number, before_code,
               terms_mv + bias_mv, terms_mv - bias_mv);

      // rst holds the clamps, so the arming current stays off through the ramp, and the read runs
      // without the decision noise, as the transistor bench has none.
      rst = 1'b1;
      model.noise_mv = 0.0;
      @(negedge phi2);
      #0.5;
      ramp_start = $realtime;
      held_difference_mv = 0.0;
      ramping = 1'b1;
      repeat (SKIP_CLOCKS) @(negedge phi2);
      #(READ_NS + 0.5);
      while ($realtime <= ramp_start + RAMP_NS) begin
        $display("read draw=%0d a_new=%0d decision=%0d difference_mv=%0.5f", number, new_is_a, model.dec === 1'b1,
                 held_difference_mv);
        #10;
      end
      ramping = 1'b0;

      // the model's own terms, for a check of the reading
      terms_mv = mean_terms_mv(offset_mv, model.code, model.centre === 1'b1);
      $display("draw number=%0d offset_mv=%0.5f code=%0d centre=%0d terms_a_mv=%0.5f terms_b_mv=%0.5f", number, offset_mv,
               model.code, model.centre === 1'b1, terms_mv + bias_mv, terms_mv - bias_mv);
      rst = 1'b0;
      model.noise_mv = noise_mv;
    end

    $display("done draws=%0d", draws);
    $finish;
  end

  // A draw takes about 1.5 us, so a run over three times as long has stalled.
  initial begin
    #1;
    #(5.0e3 * draws);
    $fatal(1, "the record did not finish in time");
  end

endmodule
