// Settings and comparator terms shared by the records that run the start-up trim over drawn offsets.
// Included inside the module after channel_drive.svh and before the code that reads the settings.

  // SETTINGS
  int  seed = 1;
  int  draws = 300;
  real sigma_mv = 4.9;
  real bias_mv, boost_step_pct;

  // The model's comparator once cal_done has ended the boost, as the mean of the two parities.
  function automatic real mean_terms_mv(input real offset_mv, input int code, input bit centre);
    real unit;
    unit = 1.0 + boost_step_pct / 100.0;
    return offset_mv - model.dac_lsb_mv * (real'(code) - 64.0) - (unit - 1.0) * model.dac_lsb_mv * (real'(code) - 63.5)
           - (centre ? unit * model.centre_mv : 0.0);
  endfunction

  // Reads the draw's plusargs; the parity bias and the boost's end step have no default.
  task automatic read_draw_settings();
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("sigma_mv=%f", sigma_mv));
    if (!$value$plusargs("bias_mv=%f", bias_mv)) $fatal(1, "no +bias_mv, the parity bias to run at");
    if (!$value$plusargs("boost_step_pct=%f", boost_step_pct)) $fatal(1, "no +boost_step_pct, the boost's end step");
    if (draws < 1 || sigma_mv < 0.0 || bias_mv < 0.0) $fatal(1, "draws must be positive, and sigma and bias not negative");
  endtask
