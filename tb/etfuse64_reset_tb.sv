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
  localparam int          MaxEdges = 400;
  localparam int          MaxBits  = 192;

  localparam logic [10:0] LegNormal    = 11'b001_0000_0000;
  localparam logic [4:0]  CodeMidscale = 5'd16;

  logic       clk;
  logic       rst_n;
  logic       q;
  logic       pd;
  logic       trim_ovr;
  logic [4:0] trim_in;
  logic       prog_en;
  logic       prog_go;
  logic [5:0] addr;
  logic [1:0] margin;

  wire  [7:0]  wlr;
  wire  [7:0]  wlp;
  wire  [7:0]  col_prog;
  wire  [10:0] csel;
  wire  [4:0]  code;
  wire         round;
  wire         cmp_en;
  wire         eq;
  wire         pd_a;
  wire  [1:0]  imode;
  wire         valid;
  wire         cal_err;
  wire         prog_done;
  wire         prog_ok;
  wire  [63:0] data;

  // Every flop bit is packed into state. A register is a named field of it,
  // registered lowest bit first (last in the concatenation) with its value
  // right after reset.
  wire   [MaxBits-1:0] state;
  logic  [MaxBits-1:0] state_reset = '0;
  string               register_name [MaxBits];
  int                  register_lsb [MaxBits];
  int                  register_width [MaxBits];
  int                  registers = 0;
  int                  state_bits = 0;

  bit checker_ok = 1'b1;

  task automatic register(input string name, input int width, input logic [63:0] value);
    if (state_bits + width > MaxBits) begin
      checker_ok = 1'b0;
      $display("checker wrong: %s has more flops than the testbench can hold", Name);
      return;
    end
    register_name[registers] = name;
    register_lsb[registers] = state_bits;
    register_width[registers] = width;
    for (int b = 0; b < width; b++) state_reset[state_bits + b] = value[b];
    registers++;
    state_bits += width;
  endtask

  // design under test
  if (Gates) begin : netlist
    etfuse64_ctrl_gates dut (.*);

    // The flop list is written from the netlist by the test script, since the
    // instance names change with every synthesis.
    `include "etfuse64_reset_flops.svh"
  end else begin : rtl
    etfuse64_ctrl dut (.*);

    assign state = {dut.data, dut.prog_ok, dut.prog_done, dut.cal_err, dut.valid, dut.imode, dut.eq, dut.cmp_en,
                    dut.round, dut.code, dut.csel, dut.col_prog_state, dut.wlp_state, dut.wlr, dut.column, dut.row,
                    dut.verify, dut.program_mode, dut.override, dut.trial, dut.count, dut.phase, dut.done_pipe,
                    dut.go_last, dut.go_pipe, dut.pd_a, dut.pd_sampled, dut.reset_pipe};

    initial begin
      register("reset_pipe", 2, 0);
      register("pd_sampled", 1, 0);
      register("pd_a", 1, 0);
      register("go_pipe", 2, 0);
      register("go_last", 1, 0);
      register("done_pipe", 2, 0);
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

  // 10 MHz clock
  initial clk = 1'b0;
  always #50 clk = ~clk;

  // clock gate and comparator
  logic gate;
  wire  strobe = clk & gate;

  always @(clk or cmp_en) if (!clk) gate = cmp_en;

  // The target fuse blows to 50 kohm once its row and column lines are both high.
  bit blown = 1'b0;

  always @(wlp or col_prog) if (wlp[Target[5:3]] === 1'b1 && col_prog[Target[2:0]] === 1'b1) blown = 1'b1;

  // Every path carries 20 uA scaled by imode, and each leg gives 160 mV at its own current.
  function automatic real input_mv();
    real    total;
    real    scale;
    integer trim;
    total = OffsetMv;
    scale = imode == 2'b01 ? 0.5 : imode == 2'b10 ? 2.0 : imode == 2'b00 ? 1.0 : 0.0;
    for (int r = 0; r < 8; r++)
      for (int c = 0; c < 8; c++)
        if (wlr[r] && csel[c]) begin
          if (blown && 8 * r + c == Target) total += (scale * 6.25 - 1.0) * RcalMv;
          else total += (scale * (1.0 + (Pattern[8 * r + c] ? FuseMv : -FuseMv) / RcalMv) - 1.0) * RcalMv;
        end
    if (csel[8]) total += (scale - 1.0) * RcalMv;
    if (csel[9]) total += (2.0 * scale - 1.0) * RcalMv;
    if (csel[10]) total += (0.5 * scale - 1.0) * RcalMv;
    trim = code;
    total += (trim - 16) * StepMv;
    if (round) total -= StepMv / 2.0;
    return total;
  endfunction

  // Leave q unknown until the first strobe, because the latch holds through reset.
  always @(posedge strobe) q <= #3 (input_mv() > 0.0);

  // unknown checks
  // Every bus is reduced to one bit before it is tested, because $isunknown was
  // seen to misfire on concatenations in Icarus 13. A z counts as unknown.
  function automatic bit unknown(input logic [63:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic string field(input int index);
    string text = "";
    for (int b = register_width[index] - 1; b >= 0; b--)
      text = {text, $sformatf("%b", state[register_lsb[index] + b])};
    return text;
  endfunction

  // known cases, tried before every sample
  task automatic check_checker();
    logic [63:0] partial;
    partial = '1;
    partial[40] = 1'bx;
    if (unknown(64'd0) || unknown('1) || unknown(1'b0) || unknown(1'b1) || !unknown(partial) ||
        !unknown(1'bx) || !unknown(1'bz) || !unknown(64'bz)) begin
      if (checker_ok)
        $display("checker wrong: %s flags a known value or misses an unknown one at %0d ns", Name, $time);
      checker_ok = 1'b0;
    end
  endtask

  initial check_checker();

  // unknown outputs and flops
  localparam int Outputs = 15;

  int  samples = 0;
  int  unknowns = 0;
  int  register_unknowns = 0;
  int  reset_checks = 0;
  int  reset_mismatches = 0;
  int  completions = 0;
  bit  finished = 1'b0;
  bit  [Outputs-1:0] reported = '0;
  bit  [MaxBits-1:0] register_reported = '0;
  string output_name [Outputs] = '{"data", "prog_ok", "prog_done", "cal_err", "valid", "imode", "pd_a", "eq",
                                   "cmp_en", "round", "code", "csel", "col_prog", "wlp", "wlr"};

  task automatic sample();
    logic [Outputs-1:0] unknown_output;
    bit                 unknown_register;
    bit                 unknown_field;
    check_checker();
    unknown_output = {unknown(wlr), unknown(wlp), unknown(col_prog), unknown(csel), unknown(code), unknown(round),
                      unknown(cmp_en), unknown(eq), unknown(pd_a), unknown(imode), unknown(valid), unknown(cal_err),
                      unknown(prog_done), unknown(prog_ok), unknown(data)};
    for (int i = 0; i < Outputs; i++)
      if (unknown_output[i] && !reported[i]) begin
        reported[i] = 1'b1;
        $display("first unknown: %s %s at %0d ns", Name, output_name[i], $time);
      end

    unknown_register = 1'b0;
    for (int r = 0; r < registers; r++) begin
      unknown_field = 1'b0;
      for (int b = 0; b < register_width[r]; b++)
        if (unknown(state[register_lsb[r] + b])) unknown_field = 1'b1;
      if (unknown_field) begin
        unknown_register = 1'b1;
        if (!register_reported[r]) begin
          register_reported[r] = 1'b1;
          $display("first unknown: %s flop %s = %s at %0d ns", Name, register_name[r], field(r), $time);
        end
      end
    end

    samples++;
    if (unknown_output != '0) unknowns++;
    if (unknown_register) register_unknowns++;
  endtask

  // Compare with === so that an unknown bit never matches its reset value.
  task automatic check_reset(input string when);
    int wrong_flops;
    int first;
    bit wrong_outputs;
    wrong_outputs = {wlr, wlp, col_prog, csel, code, round, cmp_en, eq, pd_a, imode, valid, cal_err, prog_done,
                     prog_ok, data} !== {8'd0, 8'd0, 8'd0, LegNormal, CodeMidscale, 1'b1, 1'b0, 1'b1, 1'b0, 2'b00,
                                         1'b0, 1'b0, 1'b0, 1'b0, 64'd0};
    if (wrong_outputs)
      $display("reset value wrong: %s outputs wlr %b wlp %b col_prog %b csel %b code %b round %b %s", Name, wlr, wlp,
               col_prog, csel, code, round, $sformatf("cmp_en %b eq %b pd_a %b imode %b valid %b cal_err %b %s",
               cmp_en, eq, pd_a, imode, valid, cal_err, $sformatf("prog_done %b prog_ok %b data %h, %s", prog_done,
               prog_ok, data, when)));

    wrong_flops = 0;
    first = 0;
    for (int r = 0; r < registers; r++)
      for (int b = 0; b < register_width[r]; b++)
        if (state[register_lsb[r] + b] !== state_reset[register_lsb[r] + b]) begin
          if (wrong_flops == 0) first = r;
          wrong_flops++;
          break;
        end
    if (wrong_flops > 0)
      $display("reset value wrong: %s flop %s = %s, %0d registers off, %s", Name, register_name[first],
               field(first), wrong_flops, when);

    reset_checks++;
    if (wrong_outputs || wrong_flops > 0) reset_mismatches++;
  endtask

  // 1 ns after every clock edge and halfway to the next, from the first reset on
  bit armed = 1'b0;

  initial begin
    wait (armed);
    @(posedge clk);
    if (registers == 0) begin
      checker_ok = 1'b0;
      $display("checker wrong: %s has no flop to check", Name);
    end
    while (!finished) begin
      #1 sample();
      #24 sample();
      @(clk);
    end
  end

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
  int          result_checks = 0;
  int          result_mismatches = 0;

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
  // for one pulse, and ends where prog_done rises again after the verify.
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
      if (prog_done === 1'b0) accepted = 1'b1;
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

  int outputs_rtl;
  int outputs_gates;

  initial begin
    wait (read_case.finished && override_case.finished && program_case.finished && read_gates.finished &&
          override_gates.finished && program_gates.finished);
    #1;

    // A wrong checker would make every figure meaningless, so leave them all out.
    if (read_case.checker_ok && override_case.checker_ok && program_case.checker_ok && read_gates.checker_ok &&
        override_gates.checker_ok && program_gates.checker_ok) begin
      outputs_rtl = read_case.unknowns + override_case.unknowns + program_case.unknowns;
      outputs_gates = read_gates.unknowns + override_gates.unknowns + program_gates.unknowns;
      $display("samples = %0d", read_case.samples + override_case.samples + program_case.samples +
               read_gates.samples + override_gates.samples + program_gates.samples);
      $display("unknown_outputs = %0d", outputs_rtl + outputs_gates);
      $display("unknown_outputs_rtl = %0d", outputs_rtl);
      $display("unknown_outputs_gates = %0d", outputs_gates);
      $display("unknown_registers = %0d", read_case.register_unknowns + override_case.register_unknowns +
               program_case.register_unknowns);
      $display("unknown_registers_gates = %0d", read_gates.register_unknowns + override_gates.register_unknowns +
               program_gates.register_unknowns);
      $display("reset_checks = %0d", read_case.reset_checks + override_case.reset_checks +
               program_case.reset_checks + read_gates.reset_checks + override_gates.reset_checks +
               program_gates.reset_checks);
      $display("reset_mismatches = %0d", read_case.reset_mismatches + override_case.reset_mismatches +
               program_case.reset_mismatches + read_gates.reset_mismatches + override_gates.reset_mismatches +
               program_gates.reset_mismatches);
      $display("sequences = %0d", read_case.completions + override_case.completions + program_case.completions +
               read_gates.completions + override_gates.completions + program_gates.completions);
      $display("result_checks = %0d", read_case.result_checks + override_case.result_checks +
               program_case.result_checks + read_gates.result_checks + override_gates.result_checks +
               program_gates.result_checks);
      $display("result_mismatches = %0d", read_case.result_mismatches + override_case.result_mismatches +
               program_case.result_mismatches + read_gates.result_mismatches + override_gates.result_mismatches +
               program_gates.result_mismatches);
    end
    $finish;
  end

endmodule
