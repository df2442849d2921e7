// Self-checking bench of morpeak_logic around a behavioural delay line and comparator.
`timescale 1ns/1ps

module tb_logic;

  // CONSTANTS
  localparam real LSB_MV      = 0.5;
  localparam real ARM_MV      = 2.5;
  localparam int  SYNC_EDGES  = 2;
  localparam int  SETTLE_EDGES = 50;
  localparam int  SEARCH_EDGES = 56;
  localparam int  SEARCH_LIMIT = 64;

  `include "morpeak_dut.svh"

  logic       phi1_raw = 1'b0;
  logic       phi1;

  // CLOCKS
  // phi1 high 0.5 to 4.5 ns and phi2 high 5.5 to 9.5 ns of each 10 ns; pd blocks both.
  always begin
    #0.5 phi1_raw = 1'b1;
    #4.0 phi1_raw = 1'b0;
    #1.0 phi2_raw = 1'b1;
    #4.0 phi2_raw = 1'b0;
    #0.5;
  end

  assign phi1 = phi1_raw & ~pd;
  assign phi2 = phi2_raw & ~pd;

  // SCORE
  int passed = 0;
  int failed = 0;
  int monitor_errors = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic monitor_error(input string what);
    monitor_errors++;
    if (monitor_errors <= 20) $display("MONITOR at %0.1f ns: %s", $realtime, what);
  endtask

  // INPUT SIGNAL
  real vos_mv = 0.0;
  bit  event_on = 1'b0;
  real event_start, rise_rate, rise_ns, fall_rate;

  function automatic real input_mv();
    real t;
    if (clamp !== 1'b0 || !event_on) return 0.0;
    t = $realtime - event_start;
    if (t <= 0.0) return 0.0;
    if (t <= rise_ns) return rise_rate * t;
    return rise_rate * rise_ns - fall_rate * (t - rise_ns);
  endfunction

  // DELAY LINE
  real side_a_mv = 0.0;
  real side_b_mv = 0.0;
  bit  new_is_a = 1'b0;

  always @(negedge phi1)
    if (tog === 1'b1) begin
      side_a_mv = input_mv();
      new_is_a  = 1'b1;
    end else begin
      side_b_mv = input_mv();
      new_is_a  = 1'b0;
    end

  // COMPARATOR
  // The DAC takes a whole clock to settle, so a compare within 10 ns of a code change returns the wrong answer.
  realtime code_changed = 0;
  bit      force_on = 1'b0;
  bit      force_rising = 1'b0;
  int      flip_edge[$];
  int      edge_count = 0;
  bit      compare_dec, compare_new_a, compare_arm;

  always @(code) code_changed = $realtime;

  always @(posedge phi2) begin : compare
    real diff;
    bit  decision;
    diff = side_a_mv - side_b_mv + vos_mv;
    if (arm === 1'b1) diff += (arm_side === 1'b1) ? ARM_MV : -ARM_MV;
    decision = diff > (real'(code) - 63.5) * LSB_MV;
    if ($realtime - code_changed < 10.0) decision = ~decision;
    if (force_on) decision = (force_rising == new_is_a);
    foreach (flip_edge[i]) if (flip_edge[i] == edge_count + 1) decision = ~decision;
    if (edge_count >= SYNC_EDGES && arm_side !== ~new_is_a) monitor_error("arm_side does not name the old sample's side");
    compare_dec   = decision;
    compare_new_a = new_is_a;
    compare_arm   = arm;
    #1.5 dec_n = ~decision;
  end

  // EDGE MONITOR
  // A reference of the event rules, fed with the decisions and sides this bench made, checks every edge.
  int  rising_run = 0;
  int  edges_after_rise = 0;
  int  edges_after_fall = 1000;
  int  cal_edge = 0;

  always @(posedge rst) edges_after_rise = 0;
  always @(negedge rst) edges_after_fall = 0;

  always @(negedge phi2) begin : edge_monitor
    logic       pre_arm, pre_trk, pre_flag, pre_cal, pre_clamp, pre_tog, pre_sel;
    logic [6:0] pre_code;
    bit         rising, quiet;
    pre_arm = arm;   pre_trk = trk;     pre_flag = flag;  pre_cal = cal_done;
    pre_clamp = clamp; pre_tog = tog;  pre_sel = sel_long_sh; pre_code = code;
    rising = compare_dec == compare_new_a;
    edge_count++;
    edges_after_rise++;
    edges_after_fall++;
    quiet = !rst && edges_after_fall >= 3;
    #0.2;
    if (pd) disable edge_monitor;

    if ((^{trk, clamp, sel_long_sh, tog, arm, arm_side, flag, cal_done, code}) === 1'bx)
      monitor_error("unknown output");
    if (arm_side !== ~tog) monitor_error("arm_side is not the inverse of tog");
    if (edge_count > SYNC_EDGES && tog === pre_tog) monitor_error("tog did not toggle");
    if (sel_long_sh !== pre_sel && !(pre_clamp && clamp)) monitor_error("setting changed outside the clamp");

    if (!pre_cal) begin
      if (arm !== cal_done) monitor_error("arm during calibration");
      if ((!cal_done && clamp !== 1'b1) || trk !== 1'b1 || flag !== 1'b0) monitor_error("clamp, trk or flag during calibration");
      if (cal_done) cal_edge = edge_count;
      rising_run = 0;
    end else begin
      if (!cal_done) monitor_error("cal_done fell");
      if (code !== pre_code) monitor_error("code moved after calibration");
      if (!quiet) begin
        rising_run = 0;
        if (rst && edges_after_rise >= 3 && (trk !== 1'b1 || flag !== 1'b0 || arm !== 1'b0 || clamp !== 1'b1))
          monitor_error("outputs during rst");
      end else begin
        if (clamp !== 1'b0) monitor_error("clamp on outside rst");
        if (pre_arm) begin
          rising_run = rising ? rising_run + 1 : 0;
          if (!compare_arm) monitor_error("arming decision taken without the arming current");
          if (arm !== (rising_run < 2)) monitor_error("arm not cleared exactly on the second rising decision");
          if (rising_run >= 2) rising_run = 0;
          if (trk !== 1'b1 || flag !== 1'b0) monitor_error("hold or flag while idle");
        end else if (pre_trk) begin
          if (trk !== rising) monitor_error("trk not cleared exactly on the first falling decision");
          if (arm !== 1'b0 || flag !== 1'b0) monitor_error("arm or flag while armed");
        end else if (!pre_flag) begin
          if (flag !== 1'b1) monitor_error("flag not raised one clock after the hold");
          if (trk !== 1'b0 || arm !== 1'b0) monitor_error("trk or arm after the hold");
        end else if (flag !== 1'b1 || trk !== 1'b0 || arm !== 1'b0) begin
          monitor_error("held state left without rst");
        end
      end
    end
  end

  // CLAMP ON RST
  always @(posedge rst) begin
    #0.2;
    if (!pd && clamp !== 1'b1) monitor_error("clamp not set at once by rst");
  end

  // ARMING CURRENT UNDER THE CLAMP
  always @(arm or clamp) begin
    #0;
    if (arm !== 1'b0 && clamp !== 1'b0) monitor_error("arm on while the clamp is on");
  end

  // HELPERS
  function automatic int expected_code(input real offset_mv);
    expected_code = 0;
    for (int c = 0; c < 128; c++)
      if (offset_mv > (real'(c) - 63.5) * LSB_MV) expected_code = c;
  endfunction

  // Offset left after trim, measured from the centre of the code's own step.
  function automatic real residual_mv(input real offset_mv);
    return offset_mv - (real'(code) - 63.0) * LSB_MV;
  endfunction

  task automatic wait_until(input realtime t);
    if ($realtime < t) #(t - $realtime);
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(negedge phi2);
    #0.5;
  endtask

  task automatic power_up(input real offset_mv, input real release_offset_ns, output int edges_to_done);
    realtime t_release;
    pd = 1'b1;
    event_on = 1'b0;
    force_on = 1'b0;
    vos_mv = offset_mv;
    #40;
    @(negedge phi2_raw);
    #(20.0 + release_offset_ns);
    t_release = $realtime;
    edge_count = 0;
    cal_edge = 0;
    pd = 1'b0;
    fork
      wait (cal_done === 1'b1);
      #3000;
    join_any
    disable fork;
    #1;
    edges_to_done = cal_done === 1'b1 ? cal_edge : -1;
  endtask

  task automatic check_monitor(input string scenario);
    check(monitor_errors == 0, {scenario, ": edge monitor clean"});
    monitor_errors = 0;
  endtask

  task automatic start_event(input real phase_ns, input real rate, input real ramp_ns, input real decay);
    @(negedge phi2_raw);
    #(0.5 + phase_ns);
    event_start = $realtime;
    rise_rate   = rate;
    rise_ns     = ramp_ns;
    fall_rate   = decay;
    event_on    = 1'b1;
  endtask

  // Readout strobe at 200 ns, rst from 210 to 270 ns, input back to baseline during rst.
  task automatic finish_event();
    wait_until(event_start + 210.0);
    rst = 1'b1;
    event_on = 1'b0;
    #60;
    rst = 1'b0;
    #40;
  endtask

  task automatic apply_rst();
    #2.5 rst = 1'b1;
    #60 rst = 1'b0;
  endtask

  task automatic decide_next(input bit rising);
    force_on = 1'b1;
    force_rising = rising;
    @(negedge phi2);
    #0.5;
  endtask

  // SCENARIOS
  real offsets[] = '{-45.0, -31.82, -31.7, -31.2, -12.37, -0.13, 0.13, 4.61, 19.9, 31.3, 31.72, 31.9, 45.0};
  real phases[]  = '{0.0, 3.3, 6.1, 8.9};
  real releases[] = '{-3.0, -0.3, -0.02, 0.0, 0.02, 0.3, 3.0};
  real rst_phases[] = '{0.4, 2.5, 5.9, 6.1, 8.0, 9.9};  // from a falling phi2, which rises again 6 ns later

  initial begin
    int  edges;
    realtime t_hold, t_peak;

    // pd must rise after time zero, or the asynchronous reset sees no edge
    #1;

    // calibration over the trim range
    foreach (offsets[i]) begin
      power_up(offsets[i], 0.0, edges);
      check(cal_done === 1'b1, $sformatf("calibration finished, offset %0.2f mV", offsets[i]));
      check(code == expected_code(offsets[i]),
            $sformatf("code %0d for offset %0.2f mV, expected %0d", code, offsets[i], expected_code(offsets[i])));
      if (offsets[i] > -31.75 && offsets[i] < 31.75)
        check(residual_mv(offsets[i]) <= LSB_MV / 2.0 && residual_mv(offsets[i]) >= -LSB_MV / 2.0,
              $sformatf("residual %0.3f mV for offset %0.2f mV", residual_mv(offsets[i]), offsets[i]));
      check(edges == SYNC_EDGES + SETTLE_EDGES + SEARCH_EDGES, $sformatf("done after %0d edges", edges));
      check(edges - SYNC_EDGES - SETTLE_EDGES <= SEARCH_LIMIT, "search within 64 clocks");
      check_monitor($sformatf("calibration %0.2f mV", offsets[i]));
    end

    // split votes decided again
    // A disturbance spoils one sample, which flips the two compares that read it, or flips a single
    // compare. Either lands on one of the first four votes of a bit, and the bit must still be set right.
    for (int flips = 1; flips <= 2; flips++)
      for (int bit_number = 6; bit_number >= 0; bit_number--) begin
        int first_flip;
        first_flip = SYNC_EDGES + SETTLE_EDGES + (6 - bit_number) * 8 + 2 + (6 - bit_number) % 4;
        flip_edge = '{first_flip};
        if (flips == 2) flip_edge.push_back(first_flip + 1);
        power_up(7.37, 0.0, edges);
        check(code == expected_code(7.37), $sformatf("%0d flips on bit %0d: code %0d", flips, bit_number, code));
        check_monitor("split votes");
      end
    flip_edge = {};

    // events at several phases and slopes
    power_up(3.1, 0.0, edges);
    foreach (phases[i]) begin
      for (int j = 0; j < 2; j++) begin
        real rate;
        rate = j == 0 ? 1.2 : 0.45;
        start_event(phases[i], rate, 100.0, 0.3);
        t_peak = event_start + 100.0;
        fork
          wait (trk === 1'b0);
          wait_until(event_start + 200.0);
        join_any
        disable fork;
        t_hold = $realtime;
        check(trk === 1'b0, $sformatf("held, phase %0.1f ns, %0.2f mV/ns", phases[i], rate));
        check(t_hold > t_peak && t_hold < t_peak + 30.0,
              $sformatf("hold %0.1f ns after the peak", t_hold - t_peak));
        wait_edges(1);
        check(flag === 1'b1, "flag one clock after the hold");
        wait_until(event_start + 200.0);
        check(flag === 1'b1 && trk === 1'b0, "held and flagged at readout");
        finish_event();
        check(flag === 1'b0 && trk === 1'b1 && arm === 1'b1 && clamp === 1'b0, "idle again after rst");
      end
    end
    check_monitor("events");

    // held for a long time before rst
    // Peak detection gets no clock between flag and rst, so the held state must survive the gap.
    start_event(4.4, 1.2, 100.0, 0.3);
    wait (flag === 1'b1);
    wait_until($realtime + 1000.0);
    check(flag === 1'b1 && trk === 1'b0 && arm === 1'b0 && clamp === 1'b0, "held and flagged after 1 us");
    rst = 1'b1;
    event_on = 1'b0;
    wait_edges(3);
    check(flag === 1'b0 && trk === 1'b1 && arm === 1'b0 && clamp === 1'b1, "rst after a long hold returns to tracking");
    #35 rst = 1'b0;
    wait_edges(3);
    check(flag === 1'b0 && trk === 1'b1 && arm === 1'b1 && clamp === 1'b0, "idle again after a long hold");
    wait_edges(4);
    check_monitor("long hold");

    // too slow to arm against the arming current
    start_event(2.0, 0.15, 150.0, 0.1);
    wait_until(event_start + 200.0);
    check(arm === 1'b1 && trk === 1'b1 && flag === 1'b0, "slow rise does not arm");
    finish_event();
    check_monitor("slow rise");

    // counting restarts after rst
    wait_edges(1);
    decide_next(1'b0);
    decide_next(1'b0);
    decide_next(1'b1);
    check(arm === 1'b1, "one rising decision does not arm");
    force_rising = 1'b1;
    apply_rst();
    wait_edges(2);
    decide_next(1'b1);
    check(arm === 1'b1, "rising decisions before and after rst do not add up");
    decide_next(1'b0);
    decide_next(1'b1);
    decide_next(1'b1);
    check(arm === 1'b0, "armed after two rising decisions");
    decide_next(1'b1);
    check(trk === 1'b1, "still tracking on a rising decision once armed");
    decide_next(1'b0);
    check(trk === 1'b0 && flag === 1'b0, "hold on the first falling decision");
    decide_next(1'b1);
    check(flag === 1'b1 && trk === 1'b0, "flag one clock after the hold, held on later decisions");
    apply_rst();
    wait_edges(3);
    check(trk === 1'b1 && flag === 1'b0 && arm === 1'b1 && clamp === 1'b0, "rst returns to tracking and disarms");

    // rst while armed
    decide_next(1'b1);
    decide_next(1'b1);
    check(arm === 1'b0, "armed before rst");
    #2.5 rst = 1'b1;
    wait_edges(3);
    check(arm === 1'b0 && trk === 1'b1 && clamp === 1'b1, "rst disarms");
    #40 rst = 1'b0;
    wait_edges(3);
    check(arm === 1'b1 && trk === 1'b1 && clamp === 1'b0, "idle after rst while armed");
    force_on = 1'b0;
    check_monitor("forced decisions");

    // setting applied only under the clamp
    sel_long = 1'b1;
    wait_edges(30);
    check(sel_long_sh === 1'b0, "setting held outside the clamp");
    apply_rst();
    wait_edges(3);
    check(sel_long_sh === 1'b1, "setting taken during rst");
    sel_long = 1'b0;
    wait_edges(30);
    check(sel_long_sh === 1'b1, "setting still held outside the clamp");
    check_monitor("setting");

    // setting with rst at every phase of the clock
    // rst rising while phi2 is low starts the setting clock with one early edge.
    foreach (rst_phases[i]) begin
      bit wanted;
      wanted = ~sel_long_sh;
      sel_long = wanted;
      wait_edges(20);
      check(sel_long_sh === ~wanted, $sformatf("rst phase %0.1f ns: setting held before rst", rst_phases[i]));
      @(negedge phi2_raw);
      #(rst_phases[i]) rst = 1'b1;
      wait_edges(3);
      check(sel_long_sh === wanted && clamp === 1'b1, $sformatf("rst phase %0.1f ns: setting taken", rst_phases[i]));
      sel_long = ~wanted;
      wait_edges(3);
      check(sel_long_sh === ~wanted, $sformatf("rst phase %0.1f ns: change under the clamp taken", rst_phases[i]));
      wait_until($realtime + 30.0);
      rst = 1'b0;
      sel_long = wanted;
      wait_edges(20);
      check(sel_long_sh === ~wanted && clamp === 1'b0 && trk === 1'b1 && arm === 1'b1,
            $sformatf("rst phase %0.1f ns: setting held after rst", rst_phases[i]));
    end
    sel_long = sel_long_sh;
    check_monitor("setting at rst phases");

    // setting during calibration
    sel_long = 1'b1;
    power_up(-5.5, 0.0, edges);
    check(sel_long_sh === 1'b1, "setting taken during calibration");
    sel_long = 1'b0;
    check_monitor("setting at power-up");

    // power-down mid-event resets at once
    start_event(1.0, 1.2, 100.0, 0.3);
    fork
      wait (flag === 1'b1);
      wait_until(event_start + 200.0);
    join_any
    disable fork;
    check(flag === 1'b1, "flagged before power-down");
    #3.7 pd = 1'b1;
    #0.3;
    check({trk, clamp, sel_long_sh, tog, arm, arm_side, flag, cal_done, code} === {8'b11000100, 7'b1000000},
          "power-down resets every output at once");
    event_on = 1'b0;

    // power-down release across a clock edge
    foreach (releases[i]) begin
      power_up(-2.2, releases[i], edges);
      check(code === 7'(expected_code(-2.2)), $sformatf("release at %0.2f ns: code", releases[i]));
      check(edges >= SYNC_EDGES + SETTLE_EDGES + SEARCH_EDGES && edges <= SYNC_EDGES + SETTLE_EDGES + SEARCH_EDGES + 1,
            $sformatf("release at %0.2f ns: done after %0d edges", releases[i], edges));
      check_monitor("release offsets");
    end

    check_monitor("end of run");
    $display("%0d checks passed", passed);
    $display("logic_failures = %0d", failed);
    if (failed != 0) $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
