// Pile-up of the real-number model on Poisson arrivals, against isolated events at the same phase.
`timescale 1ns/1ps

module record_pileup;

  `include "channel_drive.svh"

  localparam real PHASE_STEP_NS = 0.5;
  localparam int  PHASES        = 40;     // 20 ns, both branch parities
  localparam real GRID_NS       = 0.5;    // arrival times are rounded to this grid
  localparam real FRAME_NS      = READOUT_SHORT_NS + RST_DELAY_NS + RST_NS;

  real amplitudes_mv[] = '{100.0, 200.0, 300.0, 400.0, 500.0};

  // SETTINGS
  int  seed = 1;
  int  arrivals = 10000;
  real rate_meps = 3.3;

  // FRAMES
  // The readout side opens a frame at an arrival when no frame is open, reads hold 200 ns later and
  // resets 10 to 70 ns after that, as the transistor pile-up bench does for each of its events.
  bit      train = 1'b0;
  realtime frame_start = 0.0;
  realtime frame_readout = 0.0;
  realtime frame_end = 0.0;
  int      frames = 0;

  task automatic frame(input real amplitude_v);
    realtime start;
    logic    flag_before, clamped;
    start = $realtime;
    flag_before = flag;
    clamped = model.clamp;
    frame_start = start;
    frame_readout = start + READOUT_SHORT_NS;
    frame_end = start + FRAME_NS;
    hold_time = -1.0;
    awaiting_first = 1'b1;
    frames++;

    wait_until(frame_readout);
    $display("frame start_ns=%0.1f step_mv=%0.1f phase_ns=%0.2f first=%s hold_v=%0.9f flag=%0d flagpre=%0d clamped=%0d hold_at_ns=%0.3f readout_ns=%0.1f end_ns=%0.1f",
             start, 1.0e3 * amplitude_v, phase_of(start), branch(first_a), hold, flag === 1'b1, flag_before === 1'b1,
             clamped === 1'b1, hold_time < start ? -1.0 : hold_time, frame_readout, frame_end);

    wait_until(frame_readout + RST_DELAY_NS);
    rst = 1'b1;
    #(RETURN_NS) move_input(BASELINE_V - in_v);
    #(RST_NS - RETURN_NS) rst = 1'b0;
  endtask

  // Every flag that rises outside a frame's start and readout is printed, and the script sorts them.
  always @(posedge flag)
    if (train && !($realtime >= frame_start && $realtime <= frame_readout))
      $display("false_flag time_ns=%0.1f", $realtime);

  initial begin
    realtime arrival;
    real     interval_ns, amplitude_v;
    int      amplitude_seed;

    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("arrivals=%d", arrivals));
    void'($value$plusargs("rate_meps=%f", rate_meps));
    if (arrivals < 1 || rate_meps <= 0.0) $fatal(1, "arrivals and rate must be positive");
    amplitude_seed = seed + 7919;  // amplitudes on a sequence of their own
    $display("settings seed=%0d arrivals=%0d rate_meps=%0.3f", seed, arrivals, rate_meps);

    power_up();
    pulse_rst();
    align(0.0);
    print_baseline();

    // ISOLATED REFERENCES
    foreach (amplitudes_mv[i])
      for (int phase = 0; phase < PHASES; phase++) begin
        align(phase * PHASE_STEP_NS);
        run_event("reference", 1.0e-3 * amplitudes_mv[i], 1'b0);
      end

    // POISSON TRAIN
    // $dist_exponential returns whole picoseconds, which are then rounded to the grid.
    align(0.0);
    arrival = $realtime;
    train = 1'b1;
    $display("train start_ns=%0.1f", arrival);
    for (int number = 0; number < arrivals; number++) begin
      interval_ns = GRID_NS * $floor($dist_exponential(seed, $rtoi(1.0e6 / rate_meps)) / (1.0e3 * GRID_NS) + 0.5);
      arrival = arrival + interval_ns;
      wait_until(arrival);
      amplitude_v = 1.0e-3 * amplitudes_mv[$dist_uniform(amplitude_seed, 0, amplitudes_mv.size() - 1)];
      $display("arrival time_ns=%0.1f step_mv=%0.1f", arrival, 1.0e3 * amplitude_v);
      // The #0 lets a new frame set frame_end before a second arrival at the same time is taken.
      if ($realtime >= frame_end)
        fork
          frame(amplitude_v);
        join_none
      #0;
      move_input(amplitude_v);
    end
    wait_until(frame_end + 40.0);
    train = 1'b0;

    $display("done arrivals=%0d frames=%0d", arrivals, frames);
    $finish;
  end

  // A run three times as long as the train and its references has stalled.
  initial begin
    #1;
    #(1.0e5 + 3.0e3 * arrivals / rate_meps);
    $fatal(1, "the record did not finish in time");
  end

endmodule
