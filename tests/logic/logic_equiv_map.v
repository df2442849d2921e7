// Models that the equivalence proof maps the logic's flip-flops and its first-step marker onto.

// FLIP-FLOP
// The solver runs on a time step of its own. A flip-flop takes the data it had one step before an edge
// of its clock, and its output moves one step after the edge or the asynchronous load. Without that
// step, a clock gated by the flip-flop's own output (sar_clock by cal_done, event_clock by flag) would
// be a combinational loop. Both units start with these samples low, so they take the same first step.
(* techmap_celltype = "$aldff" *)
module equiv_map_aldff (CLK, ALOAD, AD, D, Q);

  parameter WIDTH = 1;
  parameter CLK_POLARITY = 1'b1;
  parameter ALOAD_POLARITY = 1'b1;

  input              CLK;
  input              ALOAD;
  input  [WIDTH-1:0] AD;
  input  [WIDTH-1:0] D;
  output [WIDTH-1:0] Q;

  (* init = 1'b0 *)          wire             clock_before;
  (* init = {WIDTH{1'b0}} *) wire [WIDTH-1:0] data_before;
  wire             clock_edge;
  wire [WIDTH-1:0] next;

  \$ff #(.WIDTH(1)) clock_sample (.D(CLK), .Q(clock_before));
  \$ff #(.WIDTH(WIDTH)) data_sample (.D(D), .Q(data_before));

  assign clock_edge = CLK_POLARITY ? !clock_before && CLK : clock_before && !CLK;
  assign next = ALOAD == ALOAD_POLARITY ? AD : clock_edge ? data_before : Q;

  \$ff #(.WIDTH(WIDTH)) state (.D(next), .Q(Q));

endmodule

// The same model without the asynchronous load
(* techmap_celltype = "$dff" *)
module equiv_map_dff (CLK, D, Q);

  parameter WIDTH = 1;
  parameter CLK_POLARITY = 1'b1;

  input              CLK;
  input  [WIDTH-1:0] D;
  output [WIDTH-1:0] Q;

  (* init = 1'b0 *)          wire             clock_before;
  (* init = {WIDTH{1'b0}} *) wire [WIDTH-1:0] data_before;
  wire             clock_edge;
  wire [WIDTH-1:0] next;

  \$ff #(.WIDTH(1)) clock_sample (.D(CLK), .Q(clock_before));
  \$ff #(.WIDTH(WIDTH)) data_sample (.D(D), .Q(data_before));

  assign clock_edge = CLK_POLARITY ? !clock_before && CLK : clock_before && !CLK;
  assign next = clock_edge ? data_before : Q;

  \$ff #(.WIDTH(WIDTH)) state (.D(next), .Q(Q));

endmodule

// FIRST STEP
(* techmap_celltype = "equiv_first_step" *)
module equiv_map_first_step (first);

  output first;

  \$initstate marker (.Y(first));

endmodule
