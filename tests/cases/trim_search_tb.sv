// Testbench of the trim bench's search on a comparator model with a held-branch coupling.
module trim_search_tb;

  logic phi2 = 1'b0, pd = 1'b0, dec = 1'b0, tog = 1'b0, cal_done = 1'b0;
  logic [27:0] dout;

  trim_search search (.din({phi2, pd, dec, tog, cal_done}), .dout(dout));

  // MODEL
  // Thresholds in LSB (0.025 mV) of the difference A minus B, for A new and B new, per read. The held
  // branch keeps a share of every change on the sampling branch.
  real threshold [0:3][0:1];
  real coupling, node_a, node_b, change, difference;
  integer value, clock, read;
  string name;

  initial begin
    for (int r = 0; r < 4; r++)
      for (int side = 0; side < 2; side++) begin
        name = $sformatf("t%0d%s=%%d", r, side == 0 ? "a" : "b");
        threshold[r][side] = $value$plusargs(name, value) ? value / 1000.0 : 0.0;
      end
    coupling = $value$plusargs("coupling=%d", value) ? value / 1000.0 : 0.0;
    node_a = 0.0;
    node_b = 0.0;

    #1 pd = 1'b1;
    #1 pd = 1'b0;

    // branch A samples on odd clocks, with the levels set at the phi2 fall before
    for (clock = 1; clock < 300; clock++) begin
      read = dout[25:24];
      if (clock % 2) begin
        change = $signed(dout[23:12]) - node_a;
        node_a += change;
        node_b += coupling * change;
      end else begin
        change = $signed(dout[11:0]) - node_b;
        node_b += change;
        node_a += coupling * change;
      end
      difference = node_a - node_b;
      dec = difference > threshold[read][clock % 2 ? 0 : 1];
      tog = clock % 2;
      if (clock == 110) cal_done = 1'b1;
      if (dout[26]) $display("trial %0d %0d %0d %0d %0d %0d", clock, read, clock % 2,
                             $signed(dout[23:12]), $signed(dout[11:0]), dec);
      phi2 = 1'b1;
      #5 phi2 = 1'b0;
      #5;
    end
    $finish;
  end

endmodule
