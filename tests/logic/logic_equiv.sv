// Miter of the logic against its reference revision, for the equivalence proof of make logic-equiv.
module logic_equiv (
  input logic phi2,
  input logic pd,
  input logic dec_n,
  input logic rst,
  input logic sel_long
);

  // UNITS
  logic [15:0] reference_outputs;
  logic [15:0] current_outputs;

  morpeak_logic_reference reference (
    .phi2        (phi2),
    .pd          (pd),
    .dec_n       (dec_n),
    .rst         (rst),
    .sel_long    (sel_long),
    .trk         (reference_outputs[15]),
    .clamp       (reference_outputs[14]),
    .sel_long_sh (reference_outputs[13]),
    .tog         (reference_outputs[12]),
    .arm         (reference_outputs[11]),
    .arm_side    (reference_outputs[10]),
    .flag        (reference_outputs[9]),
    .cal_done    (reference_outputs[8]),
    .centre      (reference_outputs[7]),
    .code        (reference_outputs[6:0])
  );

  morpeak_logic current (
    .phi2        (phi2),
    .pd          (pd),
    .dec_n       (dec_n),
    .rst         (rst),
    .sel_long    (sel_long),
    .trk         (current_outputs[15]),
    .clamp       (current_outputs[14]),
    .sel_long_sh (current_outputs[13]),
    .tog         (current_outputs[12]),
    .arm         (current_outputs[11]),
    .arm_side    (current_outputs[10]),
    .flag        (current_outputs[9]),
    .cal_done    (current_outputs[8]),
    .centre      (current_outputs[7]),
    .code        (current_outputs[6:0])
  );

  // STATE
  // Every register of the logic. The two units start from the same state, whatever it is, and the
  // proof asserts that they keep it, which is also what lets induction close.
  logic [40:0] reference_state;
  logic [40:0] current_state;

  assign reference_state = {
    reference.pd_meta, reference.reset, reference.tog,
    reference.searching, reference.settle_count, reference.bit_index, reference.step,
    reference.votes, reference.agree, reference.decided, reference.held, reference.code, reference.cal_done, reference.centre,
    reference.rst_meta, reference.rst_sync, reference.sel_meta, reference.sel_sync,
    reference.clamp, reference.sel_long_sh,
    reference.armed, reference.trk, reference.flag, reference.one_rising
  };

  assign current_state = {
    current.pd_meta, current.reset, current.tog,
    current.searching, current.settle_count, current.bit_index, current.step,
    current.votes, current.agree, current.decided, current.held, current.code, current.cal_done, current.centre,
    current.rst_meta, current.rst_sync, current.sel_meta, current.sel_sync,
    current.clamp, current.sel_long_sh,
    current.armed, current.trk, current.flag, current.one_rising
  };

  // PROPERTIES
  logic first_step;

  equiv_first_step marker (.first(first_step));

  always_comb begin
    if (first_step) assume (current_state == reference_state);
    assert (current_outputs == reference_outputs);
    assert (current_state == reference_state);
  end

endmodule

// Marks the solver's first step. The proof maps it onto the solver's own marker, which SystemVerilog cannot name.
(* blackbox *)
module equiv_first_step (
  output logic first
);
endmodule
