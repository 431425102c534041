// Reset test of etfuse_ctrl in Icarus: unknown outputs from power-up to power-down
`timescale 1ns / 1ps

// One controller powered up with every register unknown, run through a whole sequence
module reset_case #(
  parameter string      Name     = "calibrated",
  parameter bit         Override = 1'b0,
  parameter logic [4:0] Trim     = 5'd16,
  parameter real        OffsetMv = 0.0
);

  localparam real        StepMv   = 1.5;
  localparam real        FuseMv   = 6.0;
  localparam logic [7:0] Pattern  = 8'h1D;
  localparam int         MaxEdges = 60;

  logic       clk;
  logic       rst_n;
  logic       q;
  logic       pd;
  logic       trim_ovr;
  logic [4:0] trim_in;

  wire  [8:0] sel;
  wire  [4:0] code;
  wire        round;
  wire        cmp_en;
  wire        eq;
  wire        pd_a;
  wire        valid;
  wire        cal_err;
  wire  [7:0] data;

  etfuse_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .q        (q),
    .pd       (pd),
    .trim_ovr (trim_ovr),
    .trim_in  (trim_in),
    .sel      (sel),
    .code     (code),
    .round    (round),
    .cmp_en   (cmp_en),
    .eq       (eq),
    .pd_a     (pd_a),
    .valid    (valid),
    .cal_err  (cal_err),
    .data     (data)
  );

  // 10 MHz clock
  initial clk = 1'b0;
  always #50 clk = ~clk;

  // clock gate and comparator
  logic gate;
  wire  strobe = clk & gate;

  always @(clk or cmp_en) if (!clk) gate = cmp_en;

  function automatic real input_mv();
    real    total;
    integer trim;
    total = OffsetMv;
    for (int i = 0; i < 8; i++) if (sel[i]) total += Pattern[i] ? FuseMv : -FuseMv;
    trim = code;
    total += (trim - 16) * StepMv;
    if (round) total -= StepMv / 2.0;
    return total;
  endfunction

  // Leave q unknown until the first strobe, because the latch holds through reset.
  always @(posedge strobe) q <= #3 (input_mv() > 0.0);

  // unknown outputs
  int  samples = 0;
  int  unknowns = 0;
  bit  finished = 1'b0;
  bit  complete = 1'b0;
  bit  valid_seen = 1'b0;
  bit  pd_a_seen = 1'b0;
  bit  [8:0] reported = '0;

  task automatic note(input int index, input string signal, input logic unknown, input string value);
    if (unknown && !reported[index]) begin
      reported[index] = 1'b1;
      $display("first unknown: %s %s = %s at %0d ns", Name, signal, value, $time);
    end
  endtask

  // Reduce each bus to one bit, because $isunknown misfires on some operands in Icarus 13.
  task automatic sample();
    logic [8:0] unknown;
    unknown = {(^sel) === 1'bx, (^code) === 1'bx, (^round) === 1'bx, (^cmp_en) === 1'bx, (^eq) === 1'bx,
               (^pd_a) === 1'bx, (^valid) === 1'bx, (^cal_err) === 1'bx, (^data) === 1'bx};
    samples++;
    if (unknown != '0) unknowns++;
    note(8, "sel", unknown[8], $sformatf("%b", sel));
    note(7, "code", unknown[7], $sformatf("%b", code));
    note(6, "round", unknown[6], $sformatf("%b", round));
    note(5, "cmp_en", unknown[5], $sformatf("%b", cmp_en));
    note(4, "eq", unknown[4], $sformatf("%b", eq));
    note(3, "pd_a", unknown[3], $sformatf("%b", pd_a));
    note(2, "valid", unknown[2], $sformatf("%b", valid));
    note(1, "cal_err", unknown[1], $sformatf("%b", cal_err));
    note(0, "data", unknown[0], $sformatf("%b", data));
    if (valid === 1'b1) valid_seen = 1'b1;
    if (pd_a === 1'b1) pd_a_seen = 1'b1;
  endtask

  // 1 ns after every clock edge and halfway to the next
  initial begin
    @(posedge clk);
    while (!finished) begin
      #1 sample();
      #24 sample();
      @(clk);
    end
  end

  // sequence
  int edges;

  initial begin
    rst_n    = 1'b0;
    pd       = 1'b0;
    trim_ovr = Override;
    trim_in  = Trim;

    // release on the falling edge at 1.5 us
    repeat (15) @(negedge clk);
    rst_n = 1'b1;

    edges = 0;
    while (valid !== 1'b1 && edges < MaxEdges) begin
      @(posedge clk);
      edges++;
    end

    // power-down request after valid
    repeat (4) @(posedge clk);
    pd = 1'b1;
    repeat (4) @(posedge clk);
    pd = 1'b0;
    repeat (8) @(posedge clk);

    complete = valid_seen && pd_a_seen;
    if (!complete)
      $display("sequence incomplete: %s valid %b pd_a %b after %0d edges", Name, valid_seen, pd_a_seen, edges);
    finished = 1'b1;
  end

endmodule


module reset_tb;

  reset_case #(.Name("calibrated"), .Override(1'b0), .Trim(5'd3), .OffsetMv(4.3)) calibrated ();
  reset_case #(.Name("trim_ovr"), .Override(1'b1), .Trim(5'd9), .OffsetMv((16 - 9 + 0.3) * 1.5)) override ();

  initial begin
    wait (calibrated.finished && override.finished);
    #1;
    $display("samples = %0d", calibrated.samples + override.samples);
    $display("unknown_outputs = %0d", calibrated.unknowns + override.unknowns);
    $finish;
  end

endmodule
