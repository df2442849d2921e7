// Channel controller: power-up release, trim search, peak detection and readout reset.
module morpeak_logic (
  input  logic       phi2,
  input  logic       pd,
  input  logic       dec_n,
  input  logic       rst,
  input  logic       sel_long,
  output logic       trk,
  output logic       clamp,
  output logic       sel_long_sh,
  output logic       tog,
  output logic       arm,
  output logic       arm_side,
  output logic       flag,
  output logic       cal_done,
  output logic       centre,
  output logic [6:0] code
);

  localparam int SETTLE_CLOCKS = 50;
  localparam int TRIM_BITS = 7;

  logic reset;
  logic cal_last;

  // CLOCK GATES
  // Each gate holds its clock high while idle. An enable that changes while phi2 is low gives a rising
  // edge when it stops the clock, which no flip-flop takes, and a falling edge when it starts the clock,
  // which is harmless only where argued below.
  logic sar_clock;      // search and power-down release, stopped from cal_done on
  logic setting_clock;  // setting, running only while the clamp is on
  logic event_clock;    // peak detection, stopped from flag until the clamp comes on

  // cal_done rises just after a falling phi2 and falls only under reset, so the search sees no false edge.
  assign sar_clock = phi2 | cal_done;

  // The clamp is set by rst at any time, which can give one early edge inside a phi2 low phase. That edge
  // only moves the setting synchroniser, which the next two edges refill before clamp_held lets
  // sel_long_sh load.
  assign setting_clock = phi2 | ~clamp;

  // The same early edge reaches peak detection, where flag is set and rst_sync still low, so every
  // flip-flop there keeps its state.
  assign event_clock = phi2 | (flag & ~clamp);

  // POWER-DOWN RELEASE
  // cal_done is low whenever pd_meta or reset is high, so the search clock serves the release too and
  // stops once calibration is over.
  logic pd_meta;

  always_ff @(negedge sar_clock or posedge pd)
    if (pd) begin
      pd_meta <= 1'b1;
      reset   <= 1'b1;
    end else begin
      pd_meta <= 1'b0;
      reset   <= pd_meta;
    end

  // BRANCH TOGGLE
  always_ff @(negedge phi2 or posedge reset)
    if (reset) tog <= 1'b0;
    else       tog <= ~tog;

  // The old sample sits on the branch that did not sample last; an inverter on the toggle saves a clocked flip-flop.
  assign arm_side = ~tog;

  // TRIM SEARCH
  // Consecutive compares alternate the branch parity, and the comparator's new-against-old bias puts
  // the two parities' thresholds apart. Each bit therefore counts as many votes of one parity as of
  // the other, and a trial that lies between the two thresholds, where each parity votes its own way,
  // is a tie. A tie holds the trial code with the lower bits clear and leaves the centring current
  // off, because the trial then lies within the bias of the mean already.
  logic       searching;
  logic [5:0] settle_count;
  logic [2:0] bit_index;
  logic [2:0] step;
  logic [2:0] votes;     // rising compares of the bit so far
  logic       agree;     // first vote, then whether the first parity's two votes agree
  logic       decided;   // the first four votes were unanimous or a clean parity tie
  logic       held;      // a tie has held the code
  logic       round_clean;
  logic [2:0] half_votes;
  logic       keep;
  logic       tie;

  assign cal_last = searching && step == 3'd7 && bit_index == 3'd0;

  // The first four votes decide unless they split in any other way than one parity against the other.
  assign round_clean = votes == 3'd0 || votes == 3'd4 || (votes == 3'd2 && agree);

  // Four votes that split are decided again on six.
  assign half_votes = decided ? 3'd2 : 3'd3;
  assign keep       = votes >= half_votes;
  assign tie        = votes == half_votes;

  always_ff @(negedge sar_clock or posedge reset)
    if (reset) begin
      searching    <= 1'b0;
      settle_count <= '0;
      bit_index    <= 3'(TRIM_BITS - 1);
      step         <= '0;
      code         <= 7'b1000000;
      decided      <= 1'b0;
      held         <= 1'b0;
      cal_done     <= 1'b0;
      centre       <= 1'b0;
    end else if (!searching) begin
      settle_count <= settle_count + 6'd1;
      if (settle_count == 6'(SETTLE_CLOCKS - 1)) searching <= 1'b1;
    end else begin
      step <= step + 3'd1;
      if (step == 3'd5) decided <= round_clean;
      if (step == 3'd7) begin
        if (!held) begin
          code[bit_index] <= keep;
          if (bit_index != 3'd0 && !tie) code[bit_index - 3'd1] <= 1'b1;
        end
        held <= held | tie;
        if (bit_index == 3'd0) begin
          cal_done <= 1'b1;
          centre   <= ~(held | tie);
        end else begin
          bit_index <= bit_index - 3'd1;
        end
      end
    end

  // VOTES
  // dec_n settles too late for more than one gate before the edge that reads it. Every flip-flop that
  // takes the decision therefore has its next state worked out for both values beforehand, and dec_n
  // picks one in a decision mux just in front of the flip-flop.
  for (genvar decision = 0; decision < 2; decision++) begin : vote_next
    logic [2:0] vote_sum;
    logic [2:0] votes_next;
    logic       agree_next;

    assign vote_sum = votes + 3'(decision);

    always_comb begin
      votes_next = votes;
      agree_next = agree;
      if (searching)
        case (step)
          // The compare just after a code change saw an unsettled DAC, so step 0 ignores it.
          3'd0: ;
          3'd1: begin
            votes_next = 3'(decision);
            agree_next = 1'(decision);
          end
          3'd2: votes_next = vote_sum;
          3'd3: begin
            votes_next = vote_sum;
            agree_next = agree == 1'(decision);
          end
          3'd4: votes_next = vote_sum;
          3'd5: if (!round_clean) votes_next = vote_sum;
          3'd6: if (!decided) votes_next = vote_sum;
          // The compare read on the code change would need a mux on every code bit, so step 7 ignores it.
          default: ;
        endcase
    end
  end

  logic [2:0] votes_d;
  logic       agree_d;

  morpeak_decision_mux vote_mux [3:0] (
    .dec_n    (dec_n),
    .if_set   ({vote_next[1].votes_next, vote_next[1].agree_next}),
    .if_clear ({vote_next[0].votes_next, vote_next[0].agree_next}),
    .next     ({votes_d, agree_d})
  );

  always_ff @(negedge sar_clock or posedge reset)
    if (reset) begin
      votes <= '0;
      agree <= 1'b0;
    end else begin
      votes <= votes_d;
      agree <= agree_d;
    end

  // READOUT RESET AND SETTING SYNCHRONISERS
  logic rst_meta;
  logic rst_sync;
  logic sel_meta;
  logic sel_sync;
  logic clamp_set;
  logic clamp_held;

  always_ff @(negedge phi2 or posedge reset)
    if (reset) begin
      rst_meta <= 1'b0;
      rst_sync <= 1'b0;
    end else begin
      rst_meta <= rst;
      rst_sync <= rst_meta;
    end

  always_ff @(negedge setting_clock or posedge reset)
    if (reset) begin
      sel_meta <= 1'b0;
      sel_sync <= 1'b0;
    end else begin
      sel_meta <= sel_long;
      sel_sync <= sel_meta;
    end

  // CLAMP
  // rst sets the clamp at once, so that the shaper is clamped before the input step returns.
  // The set is released asynchronously, but by then D is 1 through rst_meta, so Q cannot change.
  assign clamp_set = reset | rst;

  always_ff @(negedge phi2 or posedge clamp_set)
    if (clamp_set) clamp <= 1'b1;
    else           clamp <= rst_meta | ~(cal_done | cal_last);

  // SETTING
  // The shaper takes a new setting only on an edge where the clamp was on before and stays on after.
  assign clamp_held = (~cal_done & ~cal_last) | (rst_sync & rst_meta);

  always_ff @(negedge setting_clock or posedge reset)
    if (reset)           sel_long_sh <= 1'b0;
    else if (clamp_held) sel_long_sh <= sel_sync;

  // PEAK DETECTION
  logic armed;
  logic one_rising;  // one rising decision seen while idle

  // Next state for both values of the decision, as for the votes
  for (genvar decision = 0; decision < 2; decision++) begin : peak_next
    logic rising;
    logic armed_next;
    logic trk_next;
    logic one_rising_next;

    // tog still holds the branch that sampled for the compare being read
    assign rising = tog ? 1'(decision) : ~1'(decision);

    always_comb begin
      armed_next      = armed;
      trk_next        = trk;
      one_rising_next = one_rising;
      if (!cal_done || rst_sync) begin
        armed_next      = cal_done | cal_last;
        trk_next        = 1'b1;
        one_rising_next = 1'b0;
      end else if (armed) begin
        one_rising_next = rising & ~one_rising;
        armed_next      = ~(rising & one_rising);
      end else if (trk) begin
        if (!rising) trk_next = 1'b0;
      end
    end
  end

  logic armed_d;
  logic trk_d_n;
  logic one_rising_d;

  // The kit has no flip-flop with an asynchronous set, so synthesis keeps trk inverted in a reset one.
  // Its mux gives the inverted next state, which leaves no inverter between the mux and the flip-flop.
  morpeak_decision_mux peak_mux [2:0] (
    .dec_n    (dec_n),
    .if_set   ({peak_next[1].armed_next, ~peak_next[1].trk_next, peak_next[1].one_rising_next}),
    .if_clear ({peak_next[0].armed_next, ~peak_next[0].trk_next, peak_next[0].one_rising_next}),
    .next     ({armed_d, trk_d_n, one_rising_d})
  );

  always_ff @(negedge event_clock or posedge reset)
    if (reset) begin
      armed      <= 1'b0;
      trk        <= 1'b1;
      flag       <= 1'b0;
      one_rising <= 1'b0;
    end else begin
      armed      <= armed_d;
      trk        <= ~trk_d_n;
      one_rising <= one_rising_d;
      if (!cal_done || rst_sync) flag <= 1'b0;
      else if (!armed && !trk)   flag <= 1'b1;
    end

  // The arming current would spoil the offset measured under rst, so the clamp gates it off, at once
  // when rst rises. armed and ~clamp only rise together at the clamp's release, so the gate cannot glitch.
  assign arm = armed & ~clamp;

endmodule

// The decision's last gate before a flip-flop. Synthesis keeps the module whole, because logic merged
// into it would put dec_n behind more gates again.
(* keep_hierarchy *)
module morpeak_decision_mux (
  input  logic dec_n,
  input  logic if_set,    // next state when the decision is 1
  input  logic if_clear,  // next state when the decision is 0
  output logic next
);

  assign next = dec_n ? if_clear : if_set;

endmodule
