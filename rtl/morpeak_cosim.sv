// Controller with one input and one output vector, for the ngspice d_cosim model.
module morpeak_cosim (
  input  logic [4:0]  din,
  output logic [15:0] dout
);

  // d_cosim hands the first node of each bracket list to the vector's top bit, so the channel's
  // lists [phi2 pd dec_n rst sel_long] and [trk ... cal_done centre code0 ... code6] enter from the top.
  morpeak_logic controller (
    .phi2        (din[4]),
    .pd          (din[3]),
    .dec_n       (din[2]),
    .rst         (din[1]),
    .sel_long    (din[0]),
    .trk         (dout[15]),
    .clamp       (dout[14]),
    .sel_long_sh (dout[13]),
    .tog         (dout[12]),
    .arm         (dout[11]),
    .arm_side    (dout[10]),
    .flag        (dout[9]),
    .cal_done    (dout[8]),
    .centre      (dout[7]),
    .code        ({dout[0], dout[1], dout[2], dout[3], dout[4], dout[5], dout[6]})
  );

endmodule
