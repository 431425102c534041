// etfuse64_ctrl with its ports packed into one input and one output vector for d_cosim
module etfuse64_cosim (
  input  logic [19:0]  din,
  output logic [113:0] dout
);

  logic [113:0] controller_out;

  etfuse64_ctrl controller (
    .clk       (din[19]),
    .rst_n     (din[18]),
    .q         (din[17]),
    .pd        (din[16]),
    .trim_ovr  (din[15]),
    .trim_in   (din[14:10]),
    .prog_en   (din[9]),
    .prog_go   (din[8]),
    .addr      (din[7:2]),
    .margin    (din[1:0]),
    .wlr       (controller_out[113:106]),
    .wlp       (controller_out[105:98]),
    .col_prog  (controller_out[97:90]),
    .csel      (controller_out[89:79]),
    .code      (controller_out[78:74]),
    .round     (controller_out[73]),
    .cmp_en    (controller_out[72]),
    .eq        (controller_out[71]),
    .pd_a      (controller_out[70]),
    .imode     (controller_out[69:68]),
    .valid     (controller_out[67]),
    .cal_err   (controller_out[66]),
    .prog_done (controller_out[65]),
    .prog_ok   (controller_out[64]),
    .data      (controller_out[63:0])
  );

  // An asynchronous reset that is already low at time zero is never applied in
  // this simulator, so we hold the reset values here while rst_n is low: the
  // normal calibration leg, code 16 with the rounding unit, Seq closed, and every
  // row and column line off.
  localparam logic [113:0] RESET_OUT = {8'h00, 8'h00, 8'h00, 11'b001_0000_0000, 5'd16, 1'b1, 1'b0, 1'b1, 1'b0,
                                        2'b00, 1'b0, 1'b0, 1'b0, 1'b0, 64'd0};

  assign dout = din[18] ? controller_out : RESET_OUT;

endmodule
