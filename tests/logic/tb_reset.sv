// Reset test of morpeak_logic in four-state simulation: no output may stay unknown after pd.
`timescale 1ns/1ps

module tb_reset;

  `include "morpeak_dut.svh"

  // CLOCK
  always begin
    #5.5 phi2_raw = 1'b1;
    #4.0 phi2_raw = 1'b0;
    #0.5;
  end

  assign phi2 = phi2_raw & ~pd;

  // COMPARATOR
  // A decision that alternates is enough to walk the search and the event logic through their states.
  always @(posedge phi2) #1.5 dec_n = ~dec_n;

  // SAMPLING
  int samples = 0;
  int unknown = 0;

  task automatic sample(input string when);
    samples++;
    // Icarus 13 misreads $isunknown of a concatenation, so an unknown bit is found by the reduction XOR.
    if ((^{trk, clamp, sel_long_sh, tog, arm, arm_side, flag, cal_done, centre, code}) === 1'bx) begin
      unknown++;
      if (unknown <= 10)
        $display("unknown output at %0.1f ns (%s): trk=%b clamp=%b sel_long_sh=%b tog=%b arm=%b arm_side=%b flag=%b cal_done=%b centre=%b code=%b",
                 $realtime, when, trk, clamp, sel_long_sh, tog, arm, arm_side, flag, cal_done, centre, code);
    end
  endtask

  initial begin
    // pd rises after time zero, so the asynchronous reset sees an edge
    #1 pd = 1'b1;
    #0.5 sample("pd high");
    #37 sample("pd high, later");

    #41.5 pd = 1'b0;
    #0.1 sample("pd released");

    repeat (130) begin
      @(negedge phi2);
      #0.3 sample("after a clock edge");
    end
    if (cal_done !== 1'b1) begin
      unknown++;
      $display("calibration did not finish");
    end

    #2 rst = 1'b1;
    sel_long = 1'b1;
    #0.1 sample("rst high");
    #60 rst = 1'b0;
    repeat (10) begin
      @(negedge phi2);
      #0.3 sample("after rst");
    end

    $display("%0d samples", samples);
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
