// Controller with one input and one output vector, for the ngspice d_cosim model.
module morpeak_cosim (
  input  logic [4:0]  din,
  output logic [14:0] dout
);

  // d_cosim hands the first node of each bracket list to the vector's top bit, so the channel's
  // lists [phi2 pd dec_n rst sel_long] and [trk ... cal_done code0 ... code6] enter from the top.
  morpeak_logic controller (
    .phi2        (din[4]),
    .pd          (din[3]),
    .dec_n       (din[2]),
    .rst         (din[1]),
    .sel_long    (din[0]),
    .trk         (dout[14]),
    .clamp       (dout[13]),
    .sel_long_sh (dout[12]),
    .tog         (dout[11]),
    .arm         (dout[10]),
    .arm_side    (dout[9]),
    .flag        (dout[8]),
    .cal_done    (dout[7]),
    .code        ({dout[0], dout[1], dout[2], dout[3], dout[4], dout[5], dout[6]})
  );

endmodule
