// Reset test of etfuse_ctrl in Icarus, on the RTL and on the synthesised netlist
`timescale 1ns / 1ps

// One controller powered up with every flop unknown, run through seven sequences
module reset_case #(
  parameter string      Name     = "calibrated",
  parameter bit         Gates    = 1'b0,
  parameter bit         Override = 1'b0,
  parameter logic [4:0] Trim     = 5'd16,
  parameter logic [1:0] Margin   = 2'b00,
  parameter real        OffsetMv = 0.0
);

  localparam real        StepMv   = 1.5;
  localparam real        FuseMv   = 6.0;
  localparam real        RcalMv   = 160.0;
  localparam logic [7:0] Pattern  = 8'h1D;
  // the +-6 mV fuses all read 0 at the high threshold and 1 at the low one
  localparam logic [7:0] Expected = Margin == 2'b01 ? 8'h00 : Margin == 2'b10 ? 8'hFF : Pattern;
  localparam int         MaxEdges = 60;
  localparam int         MaxBits  = 96;

  localparam logic [8:0] SelectResistor = 9'h100;
  localparam logic [8:0] SelectFourth   = 9'h008;
  localparam logic [4:0] CodeMidscale   = 5'd16;

  `include "etfuse_signals.svh"

  `include "bench.svh"

  // outputs, lowest index first in the unknown vector
  localparam int Outputs = 10;

  string output_name [Outputs] = '{"data", "cal_err", "valid", "pd_a", "eq", "cmp_en", "round", "code", "sel",
                                   "imode"};

  `include "reset_case.svh"

  // design under test
  if (Gates) begin : netlist
    etfuse_ctrl_gates dut (.*);

    // The flop list is written from the netlist by the test script, since the
    // instance names change with every synthesis.
    `include "reset_flops.svh"
  end else begin : rtl
    etfuse_ctrl dut (.*);

    assign state = {dut.data_kept, dut.cal_err_kept, dut.code_kept, dut.held, dut.pd_a, dut.pd_sampled,
                    dut.reset_pipe, dut.sequencer.data, dut.sequencer.cal_err, dut.sequencer.valid,
                    dut.sequencer.imode, dut.sequencer.eq, dut.sequencer.cmp_en, dut.sequencer.round,
                    dut.sequencer.code, dut.sequencer.sel, dut.sequencer.mode, dut.sequencer.override,
                    dut.sequencer.trial, dut.sequencer.count, dut.sequencer.phase};

    initial begin
      register("phase", 2, 0);
      register("count", 3, 0);
      register("trial", 5, 5'b10000);
      register("override", 1, 0);
      register("mode", 2, 0);
      register("sel", 9, SelectResistor);
      register("code", 5, CodeMidscale);
      register("round", 1, 1);
      register("cmp_en", 1, 0);
      register("eq", 1, 1);
      register("imode", 2, 0);
      register("valid", 1, 0);
      register("cal_err", 1, 0);
      register("data", 8, 0);
      register("reset_pipe", 2, 0);
      register("pd_sampled", 1, 0);
      register("pd_a", 1, 0);
      register("held", 1, 0);
      register("code_kept", 5, CodeMidscale);
      register("cal_err_kept", 1, 0);
      register("data_kept", 8, 0);
    end
  end

  // imode[0] halves the fuse current and imode[1] doubles it
  function automatic real input_mv();
    real total;
    real scale;
    total = OffsetMv;
    scale = current_scale(imode);
    for (int i = 0; i < 8; i++)
      if (sel[i]) total += (scale * (1.0 + (Pattern[i] ? FuseMv : -FuseMv) / RcalMv) - 1.0) * RcalMv;
    if (sel[8]) total += (scale - 1.0) * RcalMv;
    return total + trim_mv(code, round, StepMv);
  endfunction

  // Leave q unknown until the first strobe, because the latch holds through reset.
  always @(posedge strobe) q <= #3 (input_mv() > 0.0);

  // outputs sampled for unknowns, valid and pd_a seen since the last release, and the reset values
  bit valid_seen = 1'b0;
  bit pd_a_seen = 1'b0;

  task automatic sample_outputs(output logic [Outputs-1:0] unknown_output);
    unknown_output = {unknown(imode), unknown(sel), unknown(code), unknown(round), unknown(cmp_en), unknown(eq),
                      unknown(pd_a), unknown(valid), unknown(cal_err), unknown(data)};
    if (valid === 1'b1) valid_seen = 1'b1;
    if (pd_a === 1'b1) pd_a_seen = 1'b1;
  endtask

  function automatic bit outputs_at_reset();
    return {sel, code, round, cmp_en, eq, pd_a, imode, valid, cal_err, data} ===
           {SelectResistor, CodeMidscale, 1'b1, 1'b0, 1'b1, 1'b0, 2'b00, 1'b0, 1'b0, 8'h00};
  endfunction

  function automatic string output_values();
    return $sformatf("sel %b code %b round %b cmp_en %b eq %b pd_a %b imode %b valid %b cal_err %b data %b", sel,
                     code, round, cmp_en, eq, pd_a, imode, valid, cal_err, data);
  endfunction

  // sequence results
  // start_time is the falling edge that a sequence counts from, the one before
  // the rising edge that takes the release. A release on a rising edge may be
  // taken on the next one instead, so start_either allows one cycle more.
  realtime    start_time = 0.0;
  bit         start_either = 1'b0;
  realtime    valid_rose = 0.0;
  bit         reference_set = 1'b0;
  realtime    reference_taken;
  logic [4:0] reference_code;
  logic [7:0] reference_data;
  logic       reference_error;

  always @(posedge valid) valid_rose = $realtime;

  // The first sequence gives the reference, and its data must be the pattern.
  task automatic check_result(input string run);
    realtime taken;
    bit      timing_ok;
    taken = valid_rose - start_time;
    result_checks++;
    if (!reference_set) begin
      reference_set   = 1'b1;
      reference_taken = taken;
      reference_code  = code;
      reference_data  = data;
      reference_error = cal_err;
      if (data !== Expected) begin
        result_mismatches++;
        $display("result wrong: %s %s data %b against %b", Name, run, data, Expected);
      end
      return;
    end
    timing_ok = taken == reference_taken || (start_either && taken == reference_taken + 100.0);
    if (start_either && taken == reference_taken) $display("release taken: %s %s on the edge itself", Name, run);
    if (start_either && taken != reference_taken) $display("release taken: %s %s on the next edge", Name, run);
    if (!timing_ok || code !== reference_code || data !== reference_data || cal_err !== reference_error) begin
      result_mismatches++;
      $display("result wrong: %s %s valid %0d ns after its start, code %b data %b cal_err %b, %s", Name, run,
               $rtoi(taken), code, data, cal_err, $sformatf("against %0d ns, %b %b %b", $rtoi(reference_taken),
               reference_code, reference_data, reference_error));
    end
  endtask

  // sequence steps
  // Reset is asserted 20 ns after a rising edge, away from both clock edges, so
  // that only the asynchronous clear can bring the flops to their reset values.
  task automatic assert_reset(input string when);
    @(posedge clk);
    #20 rst_n = 1'b0;
    #1 check_reset(when);
  endtask

  task automatic release_reset();
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    start_time = $realtime;
    start_either = 1'b0;
  endtask

  // Near a rising edge: 1 ns before it, in its time step ahead of the clock and
  // after it (nonblocking), and 1 ns after it.
  task automatic release_near_edge(input int mode);
    repeat (3) @(negedge clk);
    start_time = $realtime;
    start_either = mode == 1 || mode == 2;
    case (mode)
      0: #49 rst_n = 1'b1;
      1: #50 rst_n = 1'b1;
      2: begin
        @(posedge clk);
        rst_n <= 1'b1;
      end
      default: begin
        @(posedge clk);
        #1 rst_n = 1'b1;
        start_time += 100.0;
      end
    endcase
  endtask

  task automatic complete(input string run, input bit stay_down);
    int edges;
    valid_seen = 1'b0;
    pd_a_seen = 1'b0;
    edges = 0;
    while (valid !== 1'b1 && edges < MaxEdges) begin
      @(posedge clk);
      edges++;
    end
    if (valid === 1'b1) check_result(run);

    // power-down request after valid
    repeat (4) @(posedge clk);
    pd = 1'b1;
    repeat (4) @(posedge clk);
    pd = 1'b0;
    repeat (8) @(posedge clk);

    // power-down again, held into the next reset
    if (stay_down) begin
      pd = 1'b1;
      repeat (4) @(posedge clk);
      if (pd_a !== 1'b1) begin
        $display("sequence incomplete: %s %s pd_a %b with pd held after valid", Name, run, pd_a);
        pd_a_seen = 1'b0;
      end
    end

    if (valid_seen && pd_a_seen) completions++;
    else $display("sequence incomplete: %s %s valid %b pd_a %b after %0d edges", Name, run, valid_seen, pd_a_seen,
                  edges);
  endtask

  // sequence
  string near_edge [4] = '{"1 ns before a rising edge", "at a rising edge", "at a rising edge, nonblocking",
                           "1 ns after a rising edge"};

  initial begin
    int edges;
    pd       = 1'b0;
    trim_ovr = Override;
    trim_in  = Trim;
    margin   = Margin;

    // rst_n falls from unknown, so the asynchronous clear sees an edge
    #10 rst_n = 1'b0;
    armed = 1'b1;
    #1 check_reset("after power-up");

    // release on the falling edge at 1.5 us
    repeat (15) @(negedge clk);
    rst_n = 1'b1;
    start_time = $realtime;
    complete("after power-up", 1'b1);

    // reset again in the power-down state, pd and pd_a high
    assert_reset("in the power-down state");
    release_reset();
    pd = 1'b0;

    // and once more during the reads
    edges = 0;
    while (sel !== SelectFourth && edges < MaxEdges) begin
      @(posedge clk);
      edges++;
    end
    if (sel === SelectFourth) begin
      assert_reset("during the reads");
      release_reset();
      complete("after a reset during the reads", 1'b0);
    end else begin
      $display("sequence incomplete: %s second run never read the fourth fuse after %0d edges", Name, edges);
    end

    // releases near a rising edge
    foreach (near_edge[mode]) begin
      assert_reset({"before a release ", near_edge[mode]});
      release_near_edge(mode);
      complete({"after a release ", near_edge[mode]}, 1'b0);
    end

    finished = 1'b1;
  end

endmodule


module reset_tb;

  localparam real StepMv = 1.5;

  reset_case #(.Name("calibrated"), .Override(1'b0), .Trim(5'd3), .Margin(2'b10), .OffsetMv(4.3)) calibrated ();
  reset_case #(.Name("trim_ovr"), .Override(1'b1), .Trim(5'd9), .Margin(2'b01), .OffsetMv((16 - 9 + 0.3) * StepMv))
    override ();
  reset_case #(.Name("calibrated_gates"), .Gates(1'b1), .Override(1'b0), .Trim(5'd3), .Margin(2'b10),
               .OffsetMv(4.3)) calibrated_gates ();
  reset_case #(.Name("trim_ovr_gates"), .Gates(1'b1), .Override(1'b1), .Trim(5'd9), .Margin(2'b01),
               .OffsetMv((16 - 9 + 0.3) * StepMv)) override_gates ();

  reset_summary summary ();

endmodule
