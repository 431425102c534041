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

  logic       clk;
  logic       rst_n;
  logic       q;
  logic       pd;
  logic       trim_ovr;
  logic [4:0] trim_in;
  logic [1:0] margin;

  wire  [8:0] sel;
  wire  [4:0] code;
  wire        round;
  wire        cmp_en;
  wire        eq;
  wire        pd_a;
  wire  [1:0] imode;
  wire        valid;
  wire        cal_err;
  wire  [7:0] data;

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

  bit                  register_open [MaxBits];

  // a latch open in reset, whose value there is its input's
  task automatic register_latch(input string name);
    register_open[registers] = 1'b1;
    register(name, 1, 0);
  endtask

  task automatic register(input string name, input int width, input logic [15:0] value);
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

  // 10 MHz clock
  initial clk = 1'b0;
  always #50 clk = ~clk;

  // clock gate and comparator
  logic gate;
  wire  strobe = clk & gate;

  always @(clk or cmp_en) if (!clk) gate = cmp_en;

  // imode[0] halves the fuse current and imode[1] doubles it
  function automatic real input_mv();
    real    total;
    real    scale;
    integer trim;
    total = OffsetMv;
    scale = imode == 2'b01 ? 0.5 : imode == 2'b10 ? 2.0 : imode == 2'b00 ? 1.0 : 0.0;
    for (int i = 0; i < 8; i++)
      if (sel[i]) total += (scale * (1.0 + (Pattern[i] ? FuseMv : -FuseMv) / RcalMv) - 1.0) * RcalMv;
    if (sel[8]) total += (scale - 1.0) * RcalMv;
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
  function automatic bit unknown(input logic [15:0] value);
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
    logic [8:0] partial;
    partial = SelectResistor;
    partial[3] = 1'bx;
    if (unknown(SelectResistor) || unknown(9'h1FF) || unknown(1'b0) || unknown(1'b1) ||
        !unknown(partial) || !unknown(1'bx) || !unknown(1'bz) || !unknown(9'bz)) begin
      if (checker_ok)
        $display("checker wrong: %s flags a known value or misses an unknown one at %0d ns", Name, $time);
      checker_ok = 1'b0;
    end
  endtask

  initial check_checker();

  // unknown outputs and flops
  int  samples = 0;
  int  unknowns = 0;
  int  register_unknowns = 0;
  int  reset_checks = 0;
  int  reset_mismatches = 0;
  int  completions = 0;
  bit  finished = 1'b0;
  bit  valid_seen = 1'b0;
  bit  pd_a_seen = 1'b0;
  bit  [9:0] reported = '0;
  bit  [MaxBits-1:0] register_reported = '0;

  task automatic note(input int index, input string signal, input logic unknown, input string value);
    if (unknown && !reported[index]) begin
      reported[index] = 1'b1;
      $display("first unknown: %s %s = %s at %0d ns", Name, signal, value, $time);
    end
  endtask

  task automatic sample();
    logic [9:0] unknown_output;
    bit         unknown_register;
    bit         unknown_field;
    check_checker();
    unknown_output = {unknown(imode), unknown(sel), unknown(code), unknown(round), unknown(cmp_en), unknown(eq),
                      unknown(pd_a), unknown(valid), unknown(cal_err), unknown(data)};
    note(9, "imode", unknown_output[9], $sformatf("%b", imode));
    note(8, "sel", unknown_output[8], $sformatf("%b", sel));
    note(7, "code", unknown_output[7], $sformatf("%b", code));
    note(6, "round", unknown_output[6], $sformatf("%b", round));
    note(5, "cmp_en", unknown_output[5], $sformatf("%b", cmp_en));
    note(4, "eq", unknown_output[4], $sformatf("%b", eq));
    note(3, "pd_a", unknown_output[3], $sformatf("%b", pd_a));
    note(2, "valid", unknown_output[2], $sformatf("%b", valid));
    note(1, "cal_err", unknown_output[1], $sformatf("%b", cal_err));
    note(0, "data", unknown_output[0], $sformatf("%b", data));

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
    if (valid === 1'b1) valid_seen = 1'b1;
    if (pd_a === 1'b1) pd_a_seen = 1'b1;
  endtask

  // Compare with === so that an unknown bit never matches its reset value.
  task automatic check_reset(input string when);
    int wrong_flops;
    int first;
    bit wrong_outputs;
    wrong_outputs = {sel, code, round, cmp_en, eq, pd_a, imode, valid, cal_err, data} !==
                    {SelectResistor, CodeMidscale, 1'b1, 1'b0, 1'b1, 1'b0, 2'b00, 1'b0, 1'b0, 8'h00};
    if (wrong_outputs)
      $display("reset value wrong: %s outputs sel %b code %b round %b cmp_en %b eq %b %s", Name, sel, code, round,
               cmp_en, eq, $sformatf("pd_a %b imode %b valid %b cal_err %b data %b %s", pd_a, imode, valid, cal_err,
               data, when));

    wrong_flops = 0;
    first = 0;
    for (int r = 0; r < registers; r++)
      for (int b = 0; b < register_width[r]; b++)
        if (!register_open[r] && state[register_lsb[r] + b] !== state_reset[register_lsb[r] + b]) begin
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

  // 1 ns after every clock edge and halfway to the next
  initial begin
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
  int         result_checks = 0;
  int         result_mismatches = 0;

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

  int outputs_rtl;
  int outputs_gates;

  initial begin
    wait (calibrated.finished && override.finished && calibrated_gates.finished && override_gates.finished);
    #1;

    // A wrong checker would make every figure meaningless, so leave them all out.
    if (calibrated.checker_ok && override.checker_ok && calibrated_gates.checker_ok && override_gates.checker_ok)
    begin
      outputs_rtl = calibrated.unknowns + override.unknowns;
      outputs_gates = calibrated_gates.unknowns + override_gates.unknowns;
      $display("samples = %0d", calibrated.samples + override.samples + calibrated_gates.samples +
               override_gates.samples);
      $display("unknown_outputs = %0d", outputs_rtl + outputs_gates);
      $display("unknown_outputs_rtl = %0d", outputs_rtl);
      $display("unknown_outputs_gates = %0d", outputs_gates);
      $display("unknown_registers = %0d", calibrated.register_unknowns + override.register_unknowns);
      $display("unknown_registers_gates = %0d", calibrated_gates.register_unknowns +
               override_gates.register_unknowns);
      $display("reset_checks = %0d", calibrated.reset_checks + override.reset_checks +
               calibrated_gates.reset_checks + override_gates.reset_checks);
      $display("reset_mismatches = %0d", calibrated.reset_mismatches + override.reset_mismatches +
               calibrated_gates.reset_mismatches + override_gates.reset_mismatches);
      $display("sequences = %0d", calibrated.completions + override.completions + calibrated_gates.completions +
               override_gates.completions);
      $display("result_checks = %0d", calibrated.result_checks + override.result_checks +
               calibrated_gates.result_checks + override_gates.result_checks);
      $display("result_mismatches = %0d", calibrated.result_mismatches + override.result_mismatches +
               calibrated_gates.result_mismatches + override_gates.result_mismatches);
    end
    $finish;
  end

endmodule
