// Held peak of the real-number model against its own buffered peak at every event phase.
`timescale 1ns/1ps

module record_capture;

  `include "channel_drive.svh"

  localparam real PHASE_STEP_NS = 0.5;
  localparam int  PHASES        = 40;  // 20 ns, both branch parities

  real amplitudes_mv[] = '{100.0, 300.0, 500.0};

  initial begin
    power_up();
    pulse_rst();
    align(0.0);
    print_baseline();

    // full scale first, at phase 0 with branch A first
    run_event("full_scale", 0.5, 1'b0);

    foreach (amplitudes_mv[i])
      for (int phase = 0; phase < PHASES; phase++) begin
        align(phase * PHASE_STEP_NS);
        run_event("event", 1.0e-3 * amplitudes_mv[i], 1'b0);
      end

    $display("done events=%0d", amplitudes_mv.size() * PHASES);
    $finish;
  end

  initial begin
    #300000;
    $fatal(1, "the record did not finish within 300 us");
  end

endmodule
