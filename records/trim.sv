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

  `include "drawn_offsets.svh"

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

  `include "old_search.svh"

  initial begin
    real offset_mv, noise_mv, terms_mv;
    int  before_code;

    read_draw_settings();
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
