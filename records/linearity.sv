// Held peak of the real-number model from 20 to 600 mV at both settings.
`timescale 1ns/1ps

module record_linearity;

  `include "channel_drive.svh"

  localparam real FIRST_MV = 20.0;
  localparam real LAST_MV  = 600.0;
  localparam real STEP_MV  = 10.0;

  // Each event starts at phase 0 of the clock with branch A taking the first sample.
  task automatic sweep(input bit long);
    for (real step_mv = FIRST_MV; step_mv <= LAST_MV + 1.0e-6; step_mv += STEP_MV) begin
      align(0.0);
      run_event("event", 1.0e-3 * step_mv, long);
    end
  endtask

  initial begin
    int events;
    power_up();
    pulse_rst();
    align(0.0);
    print_baseline();
    sweep(1'b0);

    sel_long = 1'b1;
    pulse_rst();
    if (model.sel_long_sh !== 1'b1) $fatal(1, "the long setting was not taken during rst");
    sweep(1'b1);

    events = 2 * ($rtoi((LAST_MV - FIRST_MV) / STEP_MV + 0.5) + 1);
    $display("done events=%0d", events);
    $finish;
  end

  initial begin
    #300000;
    $fatal(1, "the record did not finish within 300 us");
  end

endmodule
