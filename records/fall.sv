// Hold of a slow 100 mV event at the long setting after the start-up trim, over drawn offsets.
`timescale 1ns/1ps

module record_fall;

  `include "channel_drive.svh"

  localparam real STEP_V   = 0.1;
  localparam int  PHASES   = 20;   // 1 ns apart over 20 ns, both branch parities
  localparam real PHASE_NS = 1.0;

  `include "drawn_offsets.svh"

  `include "old_search.svh"

  // BUF AT THE HOLD
  real buf_at_hold_v = 0.0;

  always @(negedge model.trk) if (pd === 1'b0) begin
    #0.001;
    buf_at_hold_v = model.buffered;
  end

  // ONE EVENT
  // Read out 400 ns after the step, then rst with the input returned during it, as in the transistor
  // benches. The decision noise is off, as the transistor benches have none.
  task automatic run_fall(input int number, input string run, input real offset_mv, input real phase_ns);
    realtime start;
    real     terms_mv;
    bit      centre;
    align(phase_ns);
    start = $realtime;
    buf_peak_v = model.buffered;
    buf_peak_time = start;
    hold_time = -1.0;
    watching = 1'b1;
    move_input(STEP_V);
    wait_until(start + READOUT_LONG_NS);
    watching = 1'b0;
    centre = model.centre === 1'b1;
    terms_mv = mean_terms_mv(offset_mv, model.code, centre);
    $display("fall draw=%0d run=%s centre=%0d code=%0d terms_a_mv=%0.5f terms_b_mv=%0.5f phase_ns=%0.2f flag=%0d hold_ns=%0.3f peak_ns=%0.3f drop_mv=%0.5f",
             number, run, centre, model.code, terms_mv + bias_mv, terms_mv - bias_mv, phase_of(start), flag === 1'b1,
             hold_time < start ? -1.0 : hold_time - start, buf_peak_time - start,
             hold_time < start ? 0.0 : 1.0e3 * (buf_peak_v - buf_at_hold_v));
    wait_until(start + READOUT_LONG_NS + RST_DELAY_NS);
    rst = 1'b1;
    #(RETURN_NS) move_input(BASELINE_V - in_v);
    #(RST_NS - RETURN_NS) rst = 1'b0;
    #30;
  endtask

  initial begin
    real offset_mv, noise_mv, phase_ns;
    int  before_code;

    read_draw_settings();
    reference_seed = seed + 1000;
    #1;
    model.parity_bias_mv = bias_mv;
    noise_mv = model.noise_mv;
    $display("settings seed=%0d draws=%0d sigma_mv=%0.4f noise_mv=%0.4f bias_mv=%0.4f boost_step_pct=%0.3f step_mv=%0.1f",
             seed, draws, sigma_mv, noise_mv, bias_mv, model.boost_step_pct, 1.0e3 * STEP_V);

    // sel_long high through calibration, which takes the long setting under the clamps
    sel_long = 1'b1;
    for (int number = 1; number <= draws; number++) begin
      offset_mv = sigma_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
      model.offset_mv = offset_mv;
      model.noise_mv = noise_mv;
      power_up();
      if (model.sel_long_sh !== 1'b1) $fatal(1, "the long setting was not taken during calibration");
      before_code = old_search(offset_mv, noise_mv);
      model.noise_mv = 0.0;
      phase_ns = PHASE_NS * ((number - 1) % PHASES);

      // The centring current as the search left it, then off, then the code of the search before with
      // the current on, as its channel drove it
      run_fall(number, "after", offset_mv, phase_ns);
      force model.centre = 1'b0;
      run_fall(number, "off", offset_mv, phase_ns);
      force model.centre = 1'b1;
      force model.code = 7'(before_code);
      run_fall(number, "before", offset_mv, phase_ns);
      release model.centre;
      release model.code;
    end

    $display("done draws=%0d", draws);
    $finish;
  end

  // A draw takes about 3 us, so a run over three times as long has stalled.
  initial begin
    #1;
    #(9.0e3 * draws);
    $fatal(1, "the record did not finish in time");
  end

endmodule
