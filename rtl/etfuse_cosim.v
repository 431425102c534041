// etfuse_ctrl with its ports packed into one input and one output vector for d_cosim
module etfuse_cosim (
  input  logic [11:0] din,
  output logic [29:0] dout
);

  logic [29:0] controller_out;

  etfuse_ctrl controller (
    .clk      (din[11]),
    .rst_n    (din[10]),
    .q        (din[9]),
    .pd       (din[8]),
    .trim_ovr (din[7]),
    .trim_in  (din[6:2]),
    .margin   (din[1:0]),
    .sel      (controller_out[29:21]),
    .code     (controller_out[20:16]),
    .round    (controller_out[15]),
    .cmp_en   (controller_out[14]),
    .eq       (controller_out[13]),
    .pd_a     (controller_out[12]),
    .imode    (controller_out[11:10]),
    .valid    (controller_out[9]),
    .cal_err  (controller_out[8]),
    .data     (controller_out[7:0])
  );

  // An asynchronous reset that is already low at time zero is never applied in
  // this simulator, so the registers would read 0 until the first clock edge.
  // We hold the reset values here while rst_n is low, as the flops in silicon
  // do, so the operating point sees the calibration resistor, code 16 and Seq closed.
  localparam logic [29:0] RESET_OUT = {9'b1_0000_0000, 5'd16, 1'b1, 1'b0, 1'b1, 1'b0, 2'b00, 1'b0, 1'b0, 8'd0};

  assign dout = din[10] ? controller_out : RESET_OUT;

endmodule
