// Bench-side successive approximation of the comparator's two parity thresholds, for the trim bench's d_cosim instance.
module trim_search (
  input  logic [4:0]  din,
  output logic [27:0] dout
);

  // d_cosim hands the first node of each bracket list to the top bit, so [phi2 pd dec tog cal_done]
  // and [seen vote read1 read0 a11 ... a0 b11 ... b0] enter from the top.
  logic phi2, pd, dec, tog, cal_done;
  assign {phi2, pd, dec, tog, cal_done} = din;

  localparam int LEVEL_BITS = 12;           // one LSB is 0.025 mV at the inputs
  typedef logic signed [LEVEL_BITS-1:0] level_t;

  // SCHEDULE
  // Clocks count phi2 falls from pd's release, as the logic's settle counter does. The untrimmed read
  // has its first counted decision on the second clock after UNTRIMMED_START and its last decision
  // two clocks before the logic's search counts its first one.
  localparam int UNTRIMMED_START = 35;
  localparam int UNTRIMMED_BITS  = 5;
  localparam int UNTRIMMED_RANGE = 1024;    // 25.6 mV
  localparam int TRIMMED_BITS    = 9;       // 0.025 mV, so that a parity bias is read in 0.0125 mV steps
  localparam int TRIMMED_RANGE   = 256;     // 6.4 mV
  // The +40 mV and +200 mV reads start from the read before, within 1.6 mV of each parity's
  // threshold there, to the same 0.025 mV; the trim runs so far moved a threshold by at most
  // 0.75 mV between the levels.
  localparam int LIFTED_BITS     = 7;
  localparam level_t LIFTED_RANGE = 12'sd64;  // 1.6 mV, as wide as the levels
  localparam int DONE_SETTLE     = 2;       // clocks for the centring current
  // A lift moves both branches at once, and the held branch keeps 12% of each move, then 12% of
  // that on the next clock. Five samples at the new level bring a 200 mV lift below 5 uV.
  localparam int LIFT_SETTLE     = 4;

  typedef enum logic [2:0] {WAIT_UNTRIMMED, UNTRIMMED, WAIT_DONE, TRIMMED, FINISHED} phase_t;
  typedef enum logic [2:0] {SETTLE, CARRY, COUNT, COUNT_AGAIN, ZERO, RETURN} slot_t;

  phase_t     phase;
  slot_t      slot;                         // what the sample of the next clock is
  logic [1:0] read;                         // 0 untrimmed, then baseline, +40 mV, +200 mV
  logic [7:0] count;
  logic [4:0] trials_left;                  // bits of the untrimmed read, trials of both parities in a trimmed one
  logic       vote;                         // the next clock's decision is a trial
  logic       seen;                         // dec as this module took it at the last phi2 fall

  level_t level_a, level_b;

  // SEARCH STATE
  // One bracket for each parity, named after the branch that is new in its decisions. A decision
  // reads A minus B in both parities, and a high one puts the threshold below the trial.
  //
  // The held branch moves by about 12% of every change on the sampling branch and keeps that move.
  // A trial is therefore carried by the old branch and counted only where the new branch samples
  // the same level as on its previous clock, so that the held sample it is compared with stays as
  // it was taken. A trimmed read interleaves the parities, three clocks a trial: the branch that is
  // new next takes the common point (ZERO), the other carries the trial (CARRY), and the new branch
  // samples the common point again (COUNT). The three-clock cycle swaps the branches' roles, so the
  // trials alternate between the parities and an offset that still moves after the search reaches
  // both alike. The untrimmed read has no time for that: both parities see the same trial on two
  // clocks in a row. Its trial is the middle of the first parity's bracket, and the brackets stay
  // the same until the parities part.
  level_t low_a, high_a, low_b, high_b;

  function automatic level_t middle(level_t low, level_t high);
    return level_t'((low + high) >>> 1);
  endfunction

  // A decision moves its own parity's bracket to the trial it saw, when the trial lies inside. A
  // trimmed read carries its next trial on the clock right after a counted decision, so the carrying
  // level is taken from the brackets that this decision has just moved.
  level_t trial, next_low_a, next_high_a, next_low_b, next_high_b;

  always_comb begin
    trial       = level_t'(level_a - level_b);
    next_low_a  = low_a;
    next_high_a = high_a;
    next_low_b  = low_b;
    next_high_b = high_b;
    if (vote) begin
      if (tog) begin
        if (dec && trial < high_a)       next_high_a = trial;
        else if (!dec && trial > low_a)  next_low_a  = trial;
      end else begin
        if (dec && trial < high_b)       next_high_b = trial;
        else if (!dec && trial > low_b)  next_low_b  = trial;
      end
    end
  end

  // STEP
  // Every clock the branch that sampled one clock ago takes its next level, just after the decision
  // that read its old sample as the old one. A level changed earlier would reach that old sample
  // through the branch's input well.
  always_ff @(negedge phi2 or posedge pd)
    if (pd) begin
      phase       <= WAIT_UNTRIMMED;
      slot        <= SETTLE;
      read        <= 2'd0;
      count       <= '0;
      trials_left <= '0;
      vote        <= 1'b0;
      seen        <= 1'b0;
      level_a     <= '0;
      level_b     <= '0;
      low_a       <= '0;
      high_a      <= '0;
      low_b       <= '0;
      high_b      <= '0;
    end else begin
      // decision of the clock that ends here, taken at the logic's read edge
      seen   <= dec;
      low_a  <= next_low_a;
      high_a <= next_high_a;
      low_b  <= next_low_b;
      high_b <= next_high_b;

      // what the next clock's sample is
      vote   <= 1'b0;
      unique case (phase)
        WAIT_UNTRIMMED: begin
          count <= count + 8'd1;

          // the first trial is mid-scale, where both branches already are
          if (count == 8'(UNTRIMMED_START)) begin
            phase       <= UNTRIMMED;
            slot        <= COUNT;
            trials_left <= 5'(UNTRIMMED_BITS);
            low_a       <= level_t'(-UNTRIMMED_RANGE);
            high_a      <= level_t'(UNTRIMMED_RANGE);
            low_b       <= level_t'(-UNTRIMMED_RANGE);
            high_b      <= level_t'(UNTRIMMED_RANGE);
          end
        end
        WAIT_DONE:
          if (cal_done) begin
            phase <= TRIMMED;
            read  <= 2'd1;
            slot  <= SETTLE;
            count <= 8'(DONE_SETTLE);
          end
        UNTRIMMED, TRIMMED: ;
        default: ;
      endcase

      if (phase == UNTRIMMED || phase == TRIMMED) begin
        unique case (slot)
          SETTLE: begin
            level_a <= '0;
            level_b <= '0;
            count   <= count - 8'd1;
            if (count == 8'd1) begin
              slot <= CARRY;
              if (read == 2'd1) begin
                trials_left <= 5'(2 * TRIMMED_BITS);
                low_a       <= level_t'(-TRIMMED_RANGE);
                high_a      <= level_t'(TRIMMED_RANGE);
                low_b       <= level_t'(-TRIMMED_RANGE);
                high_b      <= level_t'(TRIMMED_RANGE);
              end else begin
                // the brackets still hold the read before, one LSB wide
                trials_left <= 5'(2 * LIFTED_BITS);
                low_a       <= level_t'(middle(low_a, high_a) - LIFTED_RANGE);
                high_a      <= level_t'(middle(low_a, high_a) + LIFTED_RANGE);
                low_b       <= level_t'(middle(low_b, high_b) - LIFTED_RANGE);
                high_b      <= level_t'(middle(low_b, high_b) + LIFTED_RANGE);
              end
            end
          end

          // the branch that is new next returns to the common point
          ZERO: begin
            if (tog) level_b <= '0;
            else     level_a <= '0;
            slot <= CARRY;
          end

          // tog high: A sampled in the clock that ends here, so B carries the trial for A's parity.
          // In the untrimmed read both brackets are the same.
          CARRY: begin
            if (tog) level_b <= level_t'(level_a - middle(next_low_a, next_high_a));
            else     level_a <= level_t'(level_b + middle(next_low_b, next_high_b));
            slot <= COUNT;
          end

          COUNT: begin
            vote <= 1'b1;
            if (phase == UNTRIMMED) slot <= COUNT_AGAIN;
            else begin
              trials_left <= trials_left - 5'd1;
              if (trials_left == 5'd1) slot <= RETURN;
              else                     slot <= ZERO;
            end
          end

          COUNT_AGAIN: begin
            vote        <= 1'b1;
            trials_left <= trials_left - 5'd1;
            if (trials_left == 5'd1) slot <= RETURN;
            else                     slot <= CARRY;
          end

          RETURN: begin
            level_a <= '0;
            level_b <= '0;
            if (phase == UNTRIMMED) phase <= WAIT_DONE;
            else if (read == 2'd3) phase <= FINISHED;
            else begin
              read  <= read + 2'd1;
              slot  <= SETTLE;
              count <= 8'(LIFT_SETTLE);
            end
          end

          default: ;
        endcase
      end
    end

  assign dout = {seen, vote, read, level_a, level_b};

endmodule
