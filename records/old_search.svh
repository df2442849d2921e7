  // FIRST VOTE'S PARITY
  // The search's first vote reads the compare whose new sample the watch saw last.
  bit first_a_new = 1'b0;

  always @(negedge model.clk)
    if (model.control.searching === 1'b1 && model.control.step === 3'd1 && model.control.bit_index === 3'd6)
      first_a_new = new_is_a;

  // THE SEARCH BEFORE
  // The search of c374109 on the model's own comparator terms: step 0 ignores the compare after a code
  // change, steps 1 to 3 vote on parities P, Q and P, and a split is voted again on steps 4 to 6 (Q, P
  // and Q). Its channel drove the centring current from cal_done, so the current is always on after it.
  int reference_seed;

  function automatic bit old_vote(input int code, input bit a_new, input real offset_mv, input real noise_mv);
    real total;
    total = offset_mv - model.dac_lsb_mv * (real'(code) - 64.0) + (a_new ? bias_mv : -bias_mv);
    if (noise_mv > 0.0) total = total + noise_mv * $dist_normal(reference_seed, 0, 1000000) / 1.0e6;
    return total > 0.0;
  endfunction

  function automatic int old_search(input real offset_mv, input real noise_mv);
    logic [6:0] code;
    int         first, second;
    code = 7'b1000000;
    for (int bit_number = 6; bit_number >= 0; bit_number--) begin
      first = 0;
      second = 0;
      for (int step = 1; step <= 6; step++)
        if (old_vote(code, first_a_new ^ step[0] ^ 1'b1, offset_mv, noise_mv)) begin
          if (step <= 3) first++;
          else second++;
        end
      code[bit_number] = (first == 1 || first == 2) ? second >= 2 : first >= 2;
      if (bit_number > 0) code[bit_number - 1] = 1'b1;
    end
    return code;
  endfunction
