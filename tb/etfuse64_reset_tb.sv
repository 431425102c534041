// Reset test of etfuse64_ctrl in Icarus, on the RTL and on the synthesised netlist
`timescale 1ns / 1ps

// One controller powered up with every flop unknown, run through five sequences
module reset_case #(
  parameter string      Name     = "read",
  parameter bit         Gates    = 1'b0,
  parameter bit         Program  = 1'b0,
  parameter bit         Override = 1'b0,
  parameter logic [4:0] Trim     = 5'd16,
  parameter logic [1:0] Margin   = 2'b00,
  parameter real        OffsetMv = 0.0
);

  localparam real         StepMv   = 1.5;
  localparam real         FuseMv   = 6.0;
  localparam real         RcalMv   = 160.0;
  localparam logic [63:0] Pattern  = 64'h3C5A_0FF0_96E1_A53C;
  // the +-6 mV fuses all read 0 at the high threshold and 1 at the low one
  localparam logic [63:0] Expected = Margin == 2'b01 ? 64'd0 : Margin == 2'b10 ? '1 : Pattern;
  localparam logic [5:0]  Target   = 6'd63;
  localparam int          MaxEdges = 600;
  localparam int          MaxBits  = 192;

  localparam logic [10:0] LegNormal    = 11'b001_0000_0000;
  localparam logic [4:0]  CodeMidscale = 5'd16;

  `include "etfuse64_signals.svh"

  `include "bench.svh"

  // outputs, lowest index first in the unknown vector
  localparam int Outputs = 15;

  string output_name [Outputs] = '{"data", "prog_ok", "prog_done", "cal_err", "valid", "imode", "pd_a", "eq",
                                   "cmp_en", "round", "code", "csel", "col_prog", "wlp", "wlr"};

  `include "reset_case.svh"

  // design under test
  if (Gates) begin : netlist
    etfuse64_ctrl_gates dut (.*);

    // The flop list is written from the netlist by the test script, since the
    // instance names change with every synthesis.
    `include "reset_flops.svh"
  end else begin : rtl
    etfuse64_ctrl dut (.*);

    assign state = {dut.data, dut.prog_ok, dut.prog_done, dut.cal_err, dut.valid, dut.imode, dut.eq, dut.cmp_en,
                    dut.round, dut.code, dut.csel, dut.col_prog_state, dut.wlp_state, dut.wlr, dut.column, dut.row,
                    dut.verify, dut.program_mode, dut.override, dut.trial, dut.count, dut.phase, dut.pulse_cut,
                    dut.enable_pipe, dut.lines_armed, dut.done_pipe, dut.go_last, dut.go_pipe, dut.pd_a,
                    dut.pd_sampled, dut.reset_pipe};

    initial begin
      register("reset_pipe", 2, 0);
      register("pd_sampled", 1, 0);
      register("pd_a", 1, 0);
      register("go_pipe", 2, 0);
      register("go_last", 1, 0);
      register("done_pipe", 2, 0);
      register("lines_armed", 1, 0);
      register("enable_pipe", 2, 0);
      register("pulse_cut", 1, 0);
      register("phase", 3, 0);
      register("count", 6, 0);
      register("trial", 5, 5'b10000);
      register("override", 1, 0);
      register("program_mode", 1, 0);
      register("verify", 1, 0);
      register("row", 3, 0);
      register("column", 3, 0);
      register("wlr", 8, 0);
      register("wlp_state", 8, 0);
      register("col_prog_state", 8, 0);
      register("csel", 11, LegNormal);
      register("code", 5, CodeMidscale);
      register("round", 1, 1);
      register("cmp_en", 1, 0);
      register("eq", 1, 1);
      register("imode", 2, 0);
      register("valid", 1, 0);
      register("cal_err", 1, 0);
      register("prog_done", 1, 0);
      register("prog_ok", 1, 0);
      register("data", 64, 0);
    end
  end

  // The target fuse blows to 50 kohm once its row and column lines are both high.
  bit blown = 1'b0;

  always @(wlp or col_prog) if (wlp[Target[5:3]] === 1'b1 && col_prog[Target[2:0]] === 1'b1) blown = 1'b1;

  // Every path carries 20 uA scaled by imode, and each leg gives 160 mV at its own current.
  function automatic real input_mv();
    real total;
    real scale;
    total = OffsetMv;
    scale = current_scale(imode);
    for (int r = 0; r < 8; r++)
      for (int c = 0; c < 8; c++)
        if (wlr[r] && csel[c]) begin
          if (blown && 8 * r + c == Target) total += (scale * 6.25 - 1.0) * RcalMv;
          else total += (scale * (1.0 + (Pattern[8 * r + c] ? FuseMv : -FuseMv) / RcalMv) - 1.0) * RcalMv;
        end
    if (csel[8]) total += (scale - 1.0) * RcalMv;
    if (csel[9]) total += (2.0 * scale - 1.0) * RcalMv;
    if (csel[10]) total += (0.5 * scale - 1.0) * RcalMv;
    return total + trim_mv(code, round, StepMv);
  endfunction

  // Leave q unknown until the first strobe, because the latch holds through reset.
  always @(posedge strobe) q <= #3 (input_mv() > 0.0);

  // outputs sampled for unknowns, and their reset values
  task automatic sample_outputs(output logic [Outputs-1:0] unknown_output);
    unknown_output = {unknown(wlr), unknown(wlp), unknown(col_prog), unknown(csel), unknown(code), unknown(round),
                      unknown(cmp_en), unknown(eq), unknown(pd_a), unknown(imode), unknown(valid), unknown(cal_err),
                      unknown(prog_done), unknown(prog_ok), unknown(data)};
  endtask

  function automatic bit outputs_at_reset();
    return {wlr, wlp, col_prog, csel, code, round, cmp_en, eq, pd_a, imode, valid, cal_err, prog_done, prog_ok,
            data} === {8'd0, 8'd0, 8'd0, LegNormal, CodeMidscale, 1'b1, 1'b0, 1'b1, 1'b0, 2'b00, 1'b0, 1'b0, 1'b0,
                       1'b0, 64'd0};
  endfunction

  function automatic string output_values();
    return $sformatf("wlr %b wlp %b col_prog %b csel %b code %b round %b %s", wlr, wlp, col_prog, csel, code, round,
                     $sformatf("cmp_en %b eq %b pd_a %b imode %b valid %b cal_err %b prog_done %b prog_ok %b data %h",
                               cmp_en, eq, pd_a, imode, valid, cal_err, prog_done, prog_ok, data));
  endfunction

  // sequence results
  // The first sequence gives the reference: the time from release to valid, or
  // to prog_done in program mode, with the code, data, cal_err and prog_ok.
  realtime     start_time = 0.0;
  realtime     end_time = 0.0;
  bit          reference_set = 1'b0;
  realtime     reference_taken;
  logic [4:0]  reference_code;
  logic [63:0] reference_data;
  logic        reference_error;
  logic        reference_ok;

  task automatic check_result(input string run);
    realtime taken;
    taken = end_time - start_time;
    result_checks++;
    if (!reference_set) begin
      reference_set   = 1'b1;
      reference_taken = taken;
      reference_code  = code;
      reference_data  = data;
      reference_error = cal_err;
      reference_ok    = prog_ok;
      if (Program ? (prog_ok !== 1'b1 || data !== 64'd0) : data !== Expected) begin
        result_mismatches++;
        $display("result wrong: %s %s data %h prog_ok %b", Name, run, data, prog_ok);
      end
      return;
    end
    if (taken != reference_taken || code !== reference_code || data !== reference_data ||
        cal_err !== reference_error || prog_ok !== reference_ok) begin
      result_mismatches++;
      $display("result wrong: %s %s done %0d ns after its start, code %b data %h cal_err %b prog_ok %b", Name, run,
               $rtoi(taken), code, data, cal_err, prog_ok);
    end
  endtask

  // Reset is asserted 20 ns after a rising edge, away from both clock edges, so
  // that only the asynchronous clear can bring the flops to their reset values.
  task automatic assert_reset(input string when);
    @(posedge clk);
    #20 rst_n = 1'b0;
    #1 check_reset(when);
    prog_go = 1'b0;
  endtask

  task automatic release_reset();
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    start_time = $realtime;
  endtask

  // A read ends at valid. A program sequence waits for prog_done's first rise, asks
  // for one pulse, lowers prog_go once prog_done has fallen, and ends where prog_done
  // rises again after the verify.
  task automatic complete(input string run, input int stop_edge);
    int  edges;
    bit  seen;
    bit  ready;
    bit  accepted;
    edges = 0;
    seen = 1'b0;
    ready = 1'b1;
    accepted = 1'b0;
    if (Program) begin
      repeat (30) @(negedge clk);
      edges = 30;
      ready = prog_done === 1'b1;
      #30 prog_go = 1'b1;
    end
    while (!seen && edges < MaxEdges) begin
      @(negedge clk);
      edges++;
      if (stop_edge > 0 && edges == stop_edge) return;
      #1;
      if (prog_done === 1'b0) begin
        accepted = 1'b1;
        prog_go = 1'b0;
      end
      seen = Program ? accepted && prog_done === 1'b1 : valid === 1'b1;
    end
    end_time = $realtime;
    if (seen && ready) begin
      check_result(run);
      completions++;
    end else begin
      $display("sequence incomplete: %s %s after %0d edges, prog_done %s before prog_go", Name, run, edges,
               ready ? "high" : "low");
    end
    repeat (6) @(negedge clk);
  endtask

  initial begin
    pd       = 1'b0;
    trim_ovr = Override;
    trim_in  = Trim;
    margin   = Margin;
    prog_en  = Program;
    prog_go  = 1'b0;
    addr     = Target;

    // rst_n falls from unknown, so the asynchronous clear sees an edge
    #10 rst_n = 1'b0;
    armed = 1'b1;
    #1 check_reset("after power-up");

    repeat (15) @(negedge clk);
    rst_n = 1'b1;
    start_time = $realtime;
    complete("after power-up", 0);

    // reset again after the end, with pd high in a read
    pd = !Program;
    repeat (4) @(posedge clk);
    assert_reset("after the end");
    pd = 1'b0;
    release_reset();
    complete("after a reset at the end", 0);

    // reset in the reads, or in the pulse, then a clean sequence
    assert_reset("before an interrupted sequence");
    release_reset();
    complete("interrupted", Program ? 60 : 70);
    assert_reset("in the reads or the pulse");
    release_reset();
    complete("after a reset in the reads or the pulse", 0);

    // release 1 ns after a rising edge, taken at the next one, which moves the start a cycle later
    assert_reset("before a late release");
    repeat (3) @(negedge clk);
    @(posedge clk);
    #1 rst_n = 1'b1;
    @(negedge clk);
    start_time = $realtime;
    complete("after a release 1 ns after a rising edge", 0);

    finished = 1'b1;
  end

endmodule


module etfuse64_reset_tb;

  localparam real StepMv = 1.5;

  reset_case #(.Name("read"), .Margin(2'b10), .OffsetMv(4.1)) read_case ();
  reset_case #(.Name("trim_ovr"), .Override(1'b1), .Trim(5'd9), .Margin(2'b01), .OffsetMv((16 - 9 + 0.3) * StepMv))
    override_case ();
  reset_case #(.Name("program"), .Program(1'b1), .OffsetMv(-2.2)) program_case ();
  reset_case #(.Name("read_gates"), .Gates(1'b1), .Margin(2'b10), .OffsetMv(4.1)) read_gates ();
  reset_case #(.Name("trim_ovr_gates"), .Gates(1'b1), .Override(1'b1), .Trim(5'd9), .Margin(2'b01),
               .OffsetMv((16 - 9 + 0.3) * StepMv)) override_gates ();
  reset_case #(.Name("program_gates"), .Gates(1'b1), .Program(1'b1), .OffsetMv(-2.2)) program_gates ();

  reset_summary summary ();

endmodule
