  // DUT
  logic       phi2_raw = 1'b0;
  logic       phi2;
  logic       pd = 1'b0;
  logic       dec_n = 1'b1;
  logic       rst = 1'b0;
  logic       sel_long = 1'b0;
  logic       trk, clamp, sel_long_sh, tog, arm, arm_side, flag, cal_done, centre;
  logic [6:0] code;

  morpeak_logic dut (
    .phi2        (phi2),
    .pd          (pd),
    .dec_n       (dec_n),
    .rst         (rst),
    .sel_long    (sel_long),
    .trk         (trk),
    .clamp       (clamp),
    .sel_long_sh (sel_long_sh),
    .tog         (tog),
    .arm         (arm),
    .arm_side    (arm_side),
    .flag        (flag),
    .cal_done    (cal_done),
    .centre      (centre),
    .code        (code)
  );
