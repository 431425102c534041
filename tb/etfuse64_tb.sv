// Self-checking testbench of etfuse64_ctrl around a behavioural fuse array, comparator and clock gate
`timescale 1ns / 1ps

module etfuse64_tb;

  // Falling edges come at 100 k ns and the release is on one of them, so edge m of
  // a sequence is the falling edge 100 m ns after the release. The sequencer's first
  // edge out of reset is edge 2, where the settle steps start.
  localparam int MaxEdges   = 800;
  localparam int StrobeMax  = 400;
  localparam int FirstEdge  = 2;
  // A read step is two cycles in the normal mode and six in a margin mode, whose
  // strobes the controller holds off for four more cycles.
  localparam int StepNormal = 2;
  localparam int StepMargin = 6;
  localparam int PulseEdges = 50;

  // Program mode's handshake, in cycles: prog_done's first rise from the release, and
  // its rise after a verify from the edge that accepts prog_go, calibrated and with
  // trim_ovr.
  localparam int ReadyNormal    = 19;
  localparam int ReadyOverride  = 9;
  localparam int VerifyNormal   = 83;
  localparam int VerifyOverride = 73;

  localparam logic [10:0] LegNormal = 11'b001_0000_0000;
  localparam logic [10:0] LegHigh   = 11'b010_0000_0000;
  localparam logic [10:0] LegLow    = 11'b100_0000_0000;

  `include "etfuse64_signals.svh"

  wire  [113:0] dout;

  `include "bench.svh"
  `include "checks.svh"

  etfuse64_ctrl dut (.*);

  etfuse64_cosim wrapper (
    .din  ({clk, rst_n, q, pd, trim_ovr, trim_in, prog_en, prog_go, addr, margin}),
    .dout (dout)
  );

  // analog side
  // Resistances are in units of Rcal, which gives 160 mV at 20 uA. The fuse
  // current is 20 uA scaled by imode, the reference stays at 20 uA, and every path
  // has a series resistance of 0.1 Rcal (switches, Mi and Mr) at the fuse current.
  // Calibrating a margin mode at 20 uA, or on another leg, moves its threshold by
  // 5 % or more, which the fuses at 2.05 and 0.475 Rcal read.
  localparam real RcalMv = 160.0;
  localparam real Series = 0.1;

  real offset_mv = 0.0;
  real step_mv = 1.5;
  real fuse [64];
  real blown_ratio = 6.25;
  logic settle_q = 1'b0;

  function automatic real threshold(input logic [1:0] mode);
    return mode == 2'b01 ? 2.0 : mode == 2'b10 ? 0.5 : 1.0;
  endfunction

  // the selected path's resistance, or a negative value when the selection is not one path
  function automatic real selected_ratio();
    int row_index;
    if ($countones(csel) != 1) return -1.0;
    if (csel[8]) return 1.0;
    if (csel[9]) return 2.0;
    if (csel[10]) return 0.5;
    if ($countones(wlr) != 1) return -1.0;
    row_index = 0;
    for (int r = 0; r < 8; r++) if (wlr[r]) row_index = r;
    for (int c = 0; c < 8; c++) if (csel[c]) return fuse[8 * row_index + c];
    return -1.0;
  endfunction

  function automatic real input_mv(input real ratio);
    return offset_mv + RcalMv * (current_scale(imode) * (ratio + Series) - (1.0 + Series)) +
           trim_mv(code, round, step_mv);
  endfunction

  // residue at a mode's own leg before trimming
  function automatic real leg_mv(input logic [1:0] mode);
    return RcalMv * (current_scale(mode) * (threshold(mode) + Series) - (1.0 + Series));
  endfunction

  // comparator
  // The first decision after a row change, and the first after a pause longer than a
  // margin read's step, are taken from settle_q, because the controller must drop both.
  realtime last_strobe = -1.0e9;
  bit      wlr_moved = 1'b0;

  always @(wlr) wlr_moved = 1'b1;

  // strobe record
  bit         recording = 1'b0;
  realtime    release_time = 0.0;
  int         strobe_total = 0;
  int         strobe_edge [StrobeMax];
  logic [4:0] strobe_code [StrobeMax];
  logic       strobe_decision [StrobeMax];
  bit         strobe_stale [StrobeMax];

  always @(posedge strobe) begin : comparator
    real  ratio;
    bit   stale;
    logic decision;
    ratio = selected_ratio();
    stale = $realtime - last_strobe > 700.0 || wlr_moved;
    if (ratio < 0.0) decision = 1'bx;
    else if (stale)  decision = settle_q;
    else             decision = input_mv(ratio) > 0.0;
    q <= #3 decision;
    if (recording && strobe_total < StrobeMax) begin
      strobe_edge[strobe_total]     = $rtoi(($realtime - release_time - 50.0) / 100.0);
      strobe_code[strobe_total]     = code;
      strobe_decision[strobe_total] = decision;
      strobe_stale[strobe_total]    = stale;
    end
    if (recording) strobe_total++;
    last_strobe = $realtime;
    wlr_moved = 1'b0;
  end

  // blow model: a fuse whose row and column lines are both high takes blown_ratio
  always @(wlp or col_prog) begin
    for (int r = 0; r < 8; r++)
      for (int c = 0; c < 8; c++)
        if (wlp[r] === 1'b1 && col_prog[c] === 1'b1) fuse[8 * r + c] = blown_ratio;
  end

  // expected outputs after each edge of a sequence
  typedef struct packed {
    logic [10:0] csel;
    logic [7:0]  wlr;
    logic [7:0]  wlp;
    logic [7:0]  col_prog;
    logic [1:0]  imode;
    logic        cmp_en;
    logic        round;
    logic        valid;
    logic        prog_done;
    logic        trial;
    logic        first_trial;
  } state_t;

  state_t expected [MaxEdges];
  int     filled = 0;

  function automatic state_t reset_state();
    state_t s;
    s = '0;
    s.csel  = LegNormal;
    s.round = 1'b1;
    return s;
  endfunction

  function automatic logic [10:0] leg(input logic [1:0] mode);
    return mode == 2'b01 ? LegHigh : mode == 2'b10 ? LegLow : LegNormal;
  endfunction

  // settle steps and the search from edge start, on a mode's leg; returns the edge
  // after the trim, where the reads or the wait begin
  function automatic int fill_trim(input int start, input logic [1:0] mode, input bit override, input state_t base);
    state_t s;
    int     last;
    s = base;
    s.csel  = leg(mode);
    s.imode = mode;
    s.wlr   = '0;
    s.round = !override;
    for (int m = start; m < start + 8; m++) begin
      s.cmp_en = m == start + 6;
      expected[m] = s;
    end
    if (override) return start + 7;
    for (int m = start + 7; m < start + 17; m++) begin
      s.cmp_en      = (m - start - 7) % 2 == 1;
      s.trial       = s.cmp_en;
      s.first_trial = m == start + 8;
      expected[m] = s;
    end
    return start + 17;
  endfunction

  // edges of one read step in a mode, and of a row: its settle step and eight reads
  function automatic int step_edges(input logic [1:0] mode);
    return (mode == 2'b01 || mode == 2'b10) ? StepMargin : StepNormal;
  endfunction

  function automatic int row_edges(input logic [1:0] mode);
    return 9 * step_edges(mode);
  endfunction

  // a row's settle step, then reads of columns first to last, cmp_en high in each
  // step's last cycle
  function automatic void fill_row(input int start, input int row_index, input int first, input int last,
                                   input state_t base);
    state_t s;
    int     step;
    s = base;
    s.wlr   = 8'd1 << row_index;
    s.round = 1'b0;
    step = step_edges(base.imode);
    for (int k = 0; k <= last - first + 1; k++) begin
      s.csel = 11'd1 << (k == 0 ? first : first + k - 1);
      for (int j = 0; j < step; j++) begin
        s.cmp_en = j == step - 1;
        expected[start + step * k + j] = s;
      end
    end
  endfunction

  function automatic void fill_from(input int start, input state_t s);
    for (int m = start; m < MaxEdges; m++) expected[m] = s;
  endfunction

  // read mode; returns the edge of valid
  function automatic int fill_read(input logic [1:0] mode, input bit override);
    state_t s;
    int     rows;
    s = reset_state();
    for (int m = 0; m < FirstEdge; m++) expected[m] = s;
    rows = fill_trim(FirstEdge, mode, override, s);
    s = expected[rows - 1];
    s.trial = 1'b0;
    s.first_trial = 1'b0;
    for (int r = 0; r < 8; r++) fill_row(rows + row_edges(mode) * r, r, 0, 7, s);
    s = '0;
    s.csel = LegNormal;
    fill_from(rows + 8 * row_edges(mode), s);
    s.valid = 1'b1;
    fill_from(rows + 8 * row_edges(mode) + 1, s);
    return rows + 8 * row_edges(mode) + 1;
  endfunction

  // program mode up to the wait, where prog_done rises; returns its first edge
  function automatic int fill_program_start(input bit override);
    state_t s;
    int     idle;
    s = reset_state();
    for (int m = 0; m < FirstEdge; m++) expected[m] = s;
    idle = fill_trim(FirstEdge, 2'b00, override, s);
    s = '0;
    s.csel = LegNormal;
    s.prog_done = 1'b1;
    fill_from(idle, s);
    return idle;
  endfunction

  // one pulse from the edge where col_prog rises; returns the edge of prog_done
  function automatic int fill_pulse(input int start, input logic [5:0] target, input bit override);
    state_t s;
    int     verify;
    s = '0;
    s.csel = LegNormal;
    s.col_prog = 8'd1 << target[2:0];
    for (int m = start; m <= start + PulseEdges + 1; m++) begin
      s.wlp = (m > start && m <= start + PulseEdges) ? 8'd1 << target[5:3] : 8'd0;
      expected[m] = s;
    end
    s = '0;
    s.csel  = LegHigh;
    s.imode = 2'b01;
    s.round = !override;
    expected[start + PulseEdges + 2] = s;
    verify = fill_trim(start + PulseEdges + 3, 2'b01, override, s);
    s = expected[verify - 1];
    s.trial = 1'b0;
    s.first_trial = 1'b0;
    fill_row(verify, target[5:3], target[2:0], target[2:0], s);
    s = '0;
    s.csel = LegNormal;
    fill_from(verify + 2 * StepMargin, s);
    s.prog_done = 1'b1;
    fill_from(verify + 2 * StepMargin + 1, s);
    return verify + 2 * StepMargin + 1;
  endfunction

  // reset values, and the wrapper's outputs beside the controller's
  localparam logic [113:0] ResetOut = {8'h00, 8'h00, 8'h00, LegNormal, 5'd16, 1'b1, 1'b0, 1'b1, 1'b0, 2'b00,
                                       1'b0, 1'b0, 1'b0, 1'b0, 64'd0};

  wire [113:0] packed_out = {wlr, wlp, col_prog, csel, code, round, cmp_en, eq, pd_a, imode, valid, cal_err,
                             prog_done, prog_ok, data};

  function automatic bit at_reset_values();
    return packed_out === ResetOut && dout === ResetOut;
  endfunction

  // at every clock edge and between them
  int wrapper_errors = 0;
  int select_errors = 0;
  int line_errors = 0;
  int edge_errors = 0;
  bit program_run = 1'b0;
  int program_errors = 0;
  realtime last_falling = -1.0;

  always @(negedge clk) last_falling = $realtime;

  always @(clk) begin
    #1;
    if (rst_n === 1'b1 && dout !== packed_out) wrapper_errors++;
    if ($countones(csel) > 1 || $countones(wlr) > 1 || $countones(wlp) > 1 || $countones(col_prog) > 1)
      select_errors++;
    if ((^packed_out) === 1'bx) select_errors++;
    if (!program_run && (wlp !== 8'd0 || col_prog !== 8'd0)) line_errors++;
    if (program_run && (valid !== 1'b0 || data !== 64'd0)) program_errors++;
  end

  // Outputs move only on falling edges, apart from pd_a and a reset.
  always @(wlr or wlp or col_prog or csel or code or round or cmp_en or eq or imode or valid or cal_err or
           prog_done or prog_ok or data) begin
    if (recording && rst_n === 1'b1 && $realtime != last_falling) edge_errors++;
  end

  // per-edge comparison
  int      sequence_errors = 0;
  realtime wlp_rose, wlp_fell, col_rose, col_fell;

  always @(posedge (|wlp)) wlp_rose = $realtime;
  always @(negedge (|wlp)) wlp_fell = $realtime;
  always @(posedge (|col_prog)) col_rose = $realtime;
  always @(negedge (|col_prog)) col_fell = $realtime;

  task automatic compare(input string name, input int m);
    state_t e;
    bit     ok;
    e = expected[m];
    ok = csel === e.csel && wlr === e.wlr && wlp === e.wlp && col_prog === e.col_prog && imode === e.imode &&
         cmp_en === e.cmp_en && eq === !e.cmp_en && round === e.round && valid === e.valid &&
         prog_done === e.prog_done;
    if (!ok) begin
      if (sequence_errors == 0)
        $display("%s: edge %0d csel %b wlr %b wlp %b col_prog %b imode %b cmp_en %b round %b valid %b %s", name, m,
                 csel, wlr, wlp, col_prog, imode, cmp_en, round, valid,
                 $sformatf("prog_done %b, expected csel %b wlr %b wlp %b col_prog %b imode %b cmp_en %b round %b",
                           prog_done, e.csel, e.wlr, e.wlp, e.col_prog, e.imode, e.cmp_en, e.round));
      sequence_errors++;
    end
  endtask

  // Search codes at each trial strobe from the decisions, as the SAR with its
  // rounding unit must take them, and the decisions dropped where expected.
  function automatic bit search_ok(input int from, input int to);
    int  trial, bit_index;
    bit  ok;
    state_t e;
    ok = 1'b1;
    trial = 16;
    bit_index = 4;
    for (int k = 0; k < strobe_total && k < StrobeMax; k++) begin
      if (strobe_edge[k] < from || strobe_edge[k] >= to) continue;
      e = expected[strobe_edge[k]];
      if (!e.cmp_en) ok = 1'b0;
      if (!e.trial) continue;
      if (e.first_trial) begin
        trial = 16;
        bit_index = 4;
      end
      if (strobe_code[k] !== trial[4:0] || strobe_stale[k]) ok = 1'b0;
      if (strobe_decision[k]) trial &= ~(1 << bit_index);
      if (bit_index > 0) trial |= 1 << (bit_index - 1);
      bit_index--;
    end
    return ok;
  endfunction

  // The settle strobe of each trim and the first strobe of each row are the stale ones.
  function automatic int stale_strobes();
    int count;
    count = 0;
    for (int k = 0; k < strobe_total && k < StrobeMax; k++) if (strobe_stale[k]) count++;
    return count;
  endfunction

  task automatic note_tie(input string name, input real residue);
    real fraction;
    fraction = residue / step_mv - $floor(residue / step_mv);
    if (fraction > 0.4 && fraction < 0.6 && residue > -16.0 * step_mv && residue < 15.0 * step_mv)
      $display("setup: %s trims near a tie", name);
  endtask

  // fuse tables
  // Eight resistances, each 5 % or more from the thresholds of 0.5, 1 and 2 Rcal,
  // placed by a fixed-seed generator. Table 1 is table 0 moved by four levels, so
  // every fuse reads the other way in a normal read.
  real levels [8] = '{0.0125, 0.475, 0.6, 0.95, 1.05, 1.95, 2.05, 6.25};
  int  level_index [64];

  initial begin : generator
    int seed;
    seed = 12345;
    for (int i = 0; i < 64; i++) begin
      seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
      level_index[i] = (seed >> 16) % 8;
    end
  end

  task automatic load_table(input int table_index);
    for (int i = 0; i < 64; i++) fuse[i] = levels[(level_index[i] + 4 * table_index) % 8];
  endtask

  function automatic logic [63:0] expected_data(input logic [1:0] mode);
    logic [63:0] bits;
    for (int i = 0; i < 64; i++) bits[i] = fuse[i] > threshold(mode == 2'b11 ? 2'b00 : mode);
    return bits;
  endfunction

  // sequence steps
  // Reset is asserted 20 ns after a falling edge, away from both clock edges.
  task automatic assert_reset();
    @(negedge clk);
    #20 rst_n = 1'b0;
    #1;
  endtask

  task automatic release_reset();
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    release_time = $realtime;
    strobe_total = 0;
    sequence_errors = 0;
    edge_errors = 0;
    select_errors = 0;
    line_errors = 0;
    wrapper_errors = 0;
    program_errors = 0;
    recording = 1'b1;
  endtask

  // one read sequence
  localparam int PdHeld    = 1;
  localparam int Interrupt = 2;
  localparam int NoData    = 4;

  task automatic run_read(input string name, input logic [1:0] mode, input bit override, input logic [4:0] trim,
                          input real offset, input int table_index, input bit settle_value, input int options);
    logic [1:0]  active;
    int          valid_edge, expected_code, rows, n;
    bit          expected_error, reset_ok, hold_ok, pd_ok, capture_ok;
    logic [63:0] bits, valid_data;
    logic [4:0]  held_code;

    active = mode == 2'b11 ? 2'b00 : mode;
    offset_mv = offset;
    load_table(table_index);
    bits = expected_data(mode);
    expected_code = override ? trim : nearest_code(offset + leg_mv(active), step_mv);
    expected_error = !override && (expected_code == 0 || expected_code == 31);
    if (!override) note_tie(name, offset + leg_mv(active));

    assert_reset();
    reset_ok = at_reset_values();
    program_run = 1'b0;
    settle_q = settle_value;
    trim_ovr = override;
    trim_in  = trim;
    margin   = mode;
    prog_en  = 1'b0;
    prog_go  = 1'b0;
    pd       = (options & PdHeld) != 0;
    repeat (3) @(posedge clk);
    #1 reset_ok &= at_reset_values();
    check({name, ": reset values"}, reset_ok);

    valid_edge = fill_read(active, override);
    rows = override ? FirstEdge + 7 : FirstEdge + 17;
    release_reset();

    // prog_go and margin are ignored once the read has started
    hold_ok = 1'b1;
    pd_ok = 1'b1;
    capture_ok = 1'b1;
    for (n = 1; n < valid_edge + 8; n++) begin
      @(negedge clk);
      #1 compare(name, n);
      // Each row's data flops have a clock gate of their own, so every bit is checked
      // to be 0 up to the falling edge that ends its read and its value from then on.
      for (int i = 0; i < 64; i++)
        if (data[i] !== (n >= rows + row_edges(active) * (i / 8) + step_edges(active) * (i % 8 + 2) ? bits[i] : 1'b0))
          capture_ok = 1'b0;
      if (n == 5) margin = ~mode;
      if (n == 30) begin
        prog_go = 1'b1;
        addr = 6'd9;
      end
      if (n == 90) prog_go = 1'b0;
      if ((options & Interrupt) && n == rows + 3 * row_edges(active) + 5) break;
      if (n == rows) held_code = code;
      if (n >= rows && code !== held_code) hold_ok = 1'b0;
      if (n >= valid_edge - 1 && ((data !== bits && !(options & NoData)) || cal_err !== expected_error))
        hold_ok = 1'b0;
      if (n >= valid_edge && data !== valid_data) hold_ok = 1'b0;
      if (n == valid_edge - 1) valid_data = data;
      if (n < valid_edge && pd_a !== 1'b0) pd_ok = 1'b0;
      if (n >= valid_edge + 1 && pd_a !== ((options & PdHeld) != 0)) pd_ok = 1'b0;
    end
    recording = 1'b0;

    check({name, ": sequence"}, sequence_errors == 0);
    check({name, ": at most one csel, wlr, wlp and col_prog high, no unknown output"}, select_errors == 0);
    check({name, ": outputs move on falling edges only"}, edge_errors == 0);
    check({name, ": wrapper outputs"}, wrapper_errors == 0);
    check({name, ": wlp and col_prog low in a read"}, line_errors == 0);
    if (options & Interrupt) return;

    check({name, ": search codes and dropped decisions"}, search_ok(0, MaxEdges));
    check({name, ": one dropped decision at the settle and each row start"}, stale_strobes() == 9);
    check({name, ": strobe count"}, strobe_total == (override ? 73 : 78));
    check($sformatf("%s: code %0d", name, expected_code), code === expected_code[4:0]);
    check($sformatf("%s: cal_err %0d", name, expected_error), cal_err === expected_error);
    if (!(options & NoData)) check($sformatf("%s: data %h", name, bits), data === bits);
    if (!(options & NoData)) check({name, ": each bit taken on the edge that ends its read"}, capture_ok);
    check({name, ": code held in the reads, data and cal_err a cycle before valid and held"}, hold_ok);
    check({name, ": pd_a"}, pd_ok);
  endtask

  // program mode
  // Each pulse is asked for 30 ns after a falling edge, so that prog_go passes two
  // synchroniser flops and its edge detector on the next three falling edges. addr is
  // wrong until 30 ns after the edge before the accepting one and wrong again 1 ns
  // after it, so the pulse lands on the target only if that edge samples addr.
  task automatic run_program(input string name, input bit override, input logic [4:0] trim, input real offset,
                             input bit settle_value);
    int         idle, n, start, done, finish, asked, pulses, expected_code, verify_code, ready_edges;
    bit         reset_ok, timing_ok, target_ok, clear_ok, lines_ok, ready_ok, early_ok, accept_ok, wait_ok;
    bit         expected_ok, expected_read, verify_error, decision;
    realtime    ready_time;
    logic [5:0] targets [3];
    real        results [3];

    targets = '{6'd63, 6'd10, 6'd45};
    results = '{6.25, 1.95, 2.05};
    offset_mv = offset;
    load_table(0);
    if (!override) begin
      note_tie({name, ", normal leg"}, offset + leg_mv(2'b00));
      note_tie({name, ", high leg"}, offset + leg_mv(2'b01));
    end
    expected_code = override ? trim : nearest_code(offset + leg_mv(2'b00), step_mv);
    verify_code = override ? trim : nearest_code(offset + leg_mv(2'b01), step_mv);
    verify_error = !override && (verify_code == 0 || verify_code == 31);
    ready_edges = override ? ReadyOverride : ReadyNormal;

    assert_reset();
    reset_ok = at_reset_values();
    program_run = 1'b1;
    settle_q = settle_value;
    trim_ovr = override;
    trim_in  = trim;
    margin   = 2'b01;
    prog_en  = 1'b1;
    prog_go  = 1'b0;
    pd       = 1'b1;
    repeat (3) @(posedge clk);
    #1 reset_ok &= at_reset_values();
    check({name, ": reset values"}, reset_ok);

    idle = fill_program_start(override);
    release_reset();

    // An edge in the power-up calibration and one a cycle before prog_done rises are
    // both dropped.
    n = 0;
    ready_time = 0.0;
    ready_ok = 1'b1;
    early_ok = 1'b1;
    while (n < idle + 4) begin
      @(negedge clk);
      n++;
      #1 compare(name, n);
      if (prog_done === 1'b1 && ready_time == 0.0) begin
        ready_time = $realtime - 1.0;
        ready_ok = prog_ok === 1'b0;
      end
      if (n >= idle && (prog_done !== 1'b1 || col_prog !== 8'd0 || wlp !== 8'd0)) early_ok = 1'b0;
      if (n == 4) #29 prog_go = 1'b1;
      if (n == idle - 3) prog_go = 1'b0;
      if (n == idle - 1) #29 prog_go = 1'b1;
      if (n == idle + 2) prog_go = 1'b0;
    end
    check($sformatf("%s: calibrated on the normal leg to code %0d, then waiting", name, expected_code),
          sequence_errors == 0 && code === expected_code[4:0] &&
          cal_err === (!override && (expected_code == 0 || expected_code == 31)));
    check($sformatf("%s: prog_done %0d ns after the release with prog_ok 0", name, 100 * ready_edges),
          ready_ok && ready_time - release_time == 100.0 * ready_edges);
    check({name, ": no pulse from a prog_go raised before prog_done, which stays high"}, early_ok);

    pulses = 0;
    for (int k = 0; k < 3; k++) begin
      blown_ratio = results[k];
      addr = ~targets[k];
      asked = n;
      #29 prog_go = 1'b1;
      start = 0;
      accept_ok = 1'b1;
      while (start == 0 && n < asked + 4) begin
        @(negedge clk);
        n++;
        #1;
        if (col_prog !== 8'd0) start = n;
        else compare(name, n);
        if (start == 0 && prog_done !== 1'b1) accept_ok = 1'b0;
        if (n == asked + 2) #29 addr = targets[k];
      end
      check($sformatf("%s, pulse %0d: col_prog on the third edge after prog_go", name, k), start - asked == 3);
      if (start == 0) break;
      addr = ~targets[k];
      pulses++;
      done = fill_pulse(start, targets[k], override);
      finish = k == 0 ? done : k == 1 ? done + 6 : done + 83;
      if (finish > done) begin : wait_rows
        state_t s;
        s = expected[done - 1];
        fill_from(done, s);
        s.prog_done = 1'b1;
        fill_from(finish, s);
      end
      compare(name, n);
      accept_ok &= prog_done === 1'b0;
      clear_ok = prog_done === 1'b0 && prog_ok === 1'b0;
      target_ok = col_prog === 8'd1 << targets[k][2:0];
      lines_ok = 1'b1;
      expected_read = offset + RcalMv * (current_scale(2'b01) * (results[k] + Series) - (1.0 + Series)) +
                      (verify_code - 16) * step_mv > 0.0;
      expected_ok = expected_read && !verify_error;
      decision = 1'b0;
      wait_ok = 1'b1;

      // prog_go falls and rises again in the pulse for the first two. The first falls
      // again in the pulse, then rises and falls in the verify and rises once more in
      // the cycle before prog_done, which does not take it. The second stays high past
      // the verify, so prog_done waits for it to fall, and the last stays high from its
      // request to 80 cycles past the verify.
      while (n < finish + 6) begin
        @(negedge clk);
        n++;
        #1 compare(name, n);
        if (wlp !== 8'd0 && wlp !== 8'd1 << targets[k][5:3]) lines_ok = 1'b0;
        if (col_prog !== 8'd0 && col_prog !== 8'd1 << targets[k][2:0]) lines_ok = 1'b0;
        if (k < 2 && n == start + 20) prog_go = 1'b0;
        if (k < 2 && n == start + 30) prog_go = 1'b1;
        if (k == 0 && n == start + 40) prog_go = 1'b0;
        if (k == 0 && n == done - 8) prog_go = 1'b1;
        if (k == 0 && n == done - 4) prog_go = 1'b0;
        if (k == 0 && n == done - 1) #29 prog_go = 1'b1;
        if (k == 0 && n == done + 5) prog_go = 1'b0;
        if (k == 1 && n == done + 3) prog_go = 1'b0;
        if (k == 2 && n == done + 80) prog_go = 1'b0;
        if (n == start + 1) target_ok &= wlp === 8'd1 << targets[k][5:3];
        if (n == done - 1) decision = q;
        if (k == 0 && n == done)
          $display("note: %s: col_prog falls %0d ns after wlp, prog_done rises %0d ns after col_prog falls", name,
                   $rtoi(col_fell - wlp_fell), $rtoi($realtime - 1.0 - col_fell));
        if (n >= done && n < finish && prog_done !== 1'b0) wait_ok = 1'b0;
        if (n == finish && prog_done !== 1'b1) wait_ok = 1'b0;
        if (n < finish && prog_done !== 1'b0) clear_ok = 1'b0;
        if (n < done - 1 && prog_ok !== 1'b0) clear_ok = 1'b0;
        if (n >= done - 1 && prog_ok !== expected_ok) clear_ok = 1'b0;
      end

      timing_ok = wlp_fell - wlp_rose == 100.0 * PulseEdges && wlp_rose - col_rose == 100.0 &&
                  col_fell - wlp_fell == 100.0;
      check($sformatf("%s, pulse %0d: wlp %0d cycles, col_prog a cycle either side", name, k, PulseEdges), timing_ok);
      check($sformatf("%s, pulse %0d: row %0d and column %0d from addr at the accepting edge", name, k,
                      targets[k][5:3], targets[k][2:0]), target_ok && lines_ok);
      check($sformatf("%s, pulse %0d: prog_done high up to the accepting edge and low from it", name, k), accept_ok);
      check($sformatf("%s, pulse %0d: prog_done and prog_ok cleared at the pulse, prog_ok a cycle before prog_done",
                      name, k), clear_ok);
      check($sformatf("%s, pulse %0d: verify on the high leg and the fuse", name, k), sequence_errors == 0);
      check($sformatf("%s, pulse %0d: verify over %0d cycles after the accepting edge", name, k,
                      override ? VerifyOverride : VerifyNormal), done - start == (override ? VerifyOverride : VerifyNormal));
      if (k > 0)
        check($sformatf("%s, pulse %0d: prog_done low past the verify, rising on the third edge after prog_go falls",
                        name, k), wait_ok);
      check($sformatf("%s, pulse %0d: verify code %0d, cal_err %0d", name, k, verify_code, verify_error),
            code === verify_code[4:0] && cal_err === verify_error);
      check($sformatf("%s, pulse %0d: read %0d, prog_ok %0d", name, k, expected_read, expected_ok),
            decision === expected_read && prog_ok === expected_ok && prog_done === 1'b1);
    end
    check({name, ": pulse count"}, pulses == 3);

    // no pulse afterwards from the edges seen while busy
    repeat (80) begin
      @(negedge clk);
      n++;
      #1 compare(name, n);
    end
    prog_go = 1'b0;
    recording = 1'b0;

    check({name, ": search codes and dropped decisions"}, search_ok(0, MaxEdges));
    check({name, ": dropped decisions at each settle and row start"}, stale_strobes() == 1 + 2 * pulses);
    check({name, ": at most one csel, wlr, wlp and col_prog high, no unknown output"}, select_errors == 0);
    check({name, ": outputs move on falling edges only"}, edge_errors == 0);
    check({name, ": wrapper outputs"}, wrapper_errors == 0);
    check({name, ": valid and data 0, pd_a 0"}, program_errors == 0 && pd_a === 1'b0);
    check({name, ": sequence to the end"}, sequence_errors == 0);
    pd = 1'b0;
  endtask

  // program mode up to the middle of a pulse on target
  task automatic start_pulse(input logic [5:0] target);
    int idle;
    offset_mv = 1.9;
    load_table(0);
    assert_reset();
    program_run = 1'b1;
    trim_ovr = 1'b0;
    prog_en  = 1'b1;
    prog_go  = 1'b0;
    addr     = target;
    idle = fill_program_start(1'b0);
    release_reset();
    repeat (idle + 2) @(negedge clk);
    #30 prog_go = 1'b1;
    repeat (25) @(negedge clk);
  endtask

  // reset in the middle of a pulse
  task automatic run_reset_in_pulse(input string name);
    bit ok;
    start_pulse(6'd27);
    ok = wlp === 8'd1 << 3 && col_prog === 8'd1 << 3;
    #37 rst_n = 1'b0;
    #0.001;
    check({name, ": wlp and col_prog high before the reset"}, ok);
    check({name, ": wlp and col_prog fall with rst_n"}, wlp === 8'd0 && col_prog === 8'd0 && dout[105:90] === '0);
    check({name, ": reset values"}, at_reset_values());
    recording = 1'b0;
    prog_go = 1'b0;
  endtask

  // prog_en dropped in a pulse
  task automatic run_enable_in_pulse(input string name);
    bit ok, low_ok;
    start_pulse(6'd54);
    ok = wlp === 8'd1 << 6 && col_prog === 8'd1 << 6;
    #37 prog_en = 1'b0;
    #0.001 low_ok = wlp === 8'd0 && col_prog === 8'd0;
    repeat (40) begin
      @(clk);
      #1 low_ok &= wlp === 8'd0 && col_prog === 8'd0;
    end
    check({name, ": wlp and col_prog high before prog_en falls"}, ok);
    check({name, ": wlp and col_prog low from the fall of prog_en on"}, low_ok);
    recording = 1'b0;
    prog_go = 1'b0;
  endtask

  // program pulses of each fuse as the blow model sees them, with both lines high
  int      fuse_pulses [64];
  realtime fuse_on [64];
  realtime fuse_rose [64];
  bit      fuse_lit [64];

  always @(wlp or col_prog) begin : pulse_record
    bit lit;
    for (int i = 0; i < 64; i++) begin
      lit = wlp[i / 8] === 1'b1 && col_prog[i % 8] === 1'b1;
      if (lit && !fuse_lit[i]) begin
        fuse_pulses[i]++;
        fuse_rose[i] = $realtime;
      end
      if (!lit && fuse_lit[i]) fuse_on[i] += $realtime - fuse_rose[i];
      fuse_lit[i] = lit;
    end
  end

  task automatic clear_pulses();
    for (int i = 0; i < 64; i++) begin
      fuse_pulses[i] = 0;
      fuse_on[i] = 0.0;
    end
  endtask

  function automatic int pulse_total();
    int total;
    total = 0;
    for (int i = 0; i < 64; i++) total += fuse_pulses[i];
    return total;
  endfunction

  // exactly one pulse since the last clear, on target, 50 cycles long and inside col_prog
  function automatic bit one_full_pulse(input logic [5:0] target);
    return pulse_total() == 1 && fuse_pulses[target] == 1 && !fuse_lit[target] &&
           fuse_on[target] == 100.0 * PulseEdges && wlp_rose - col_rose == 100.0 && col_fell - wlp_fell == 100.0;
  endfunction

  // verify result of a fuse blown to ratio, calibrated at the high threshold
  function automatic bit verify_passes(input real ratio);
    int verify_code;
    verify_code = nearest_code(offset_mv + leg_mv(2'b01), step_mv);
    return offset_mv + RcalMv * (current_scale(2'b01) * (ratio + Series) - (1.0 + Series)) +
           (verify_code - 16) * step_mv > 0.0 && verify_code != 0 && verify_code != 31;
  endfunction

  // prog_done at a level as a tester sees it, within limit ns
  task automatic wait_done(input logic level, input real limit, output bit seen);
    realtime deadline;
    deadline = $realtime + limit;
    while (prog_done !== level && $realtime < deadline) @(prog_done or clk);
    seen = prog_done === level;
  endtask

  // program mode up to prog_done's first rise, with every fuse intact
  task automatic enter_program_mode(input string name);
    bit seen;
    offset_mv = 1.9;
    for (int i = 0; i < 64; i++) fuse[i] = levels[0];
    prog_go = 1'b0;
    assert_reset();
    program_run = 1'b1;
    settle_q = 1'b0;
    trim_ovr = 1'b0;
    trim_in  = 5'd0;
    margin   = 2'b00;
    prog_en  = 1'b1;
    pd       = 1'b0;
    addr     = 6'd0;
    release_reset();
    wait_done(1'b1, 100.0 * ReadyNormal + 10.0, seen);
    check({name, ": prog_done high with prog_ok 0 after the power-up calibration"}, seen && prog_ok === 1'b0);
  endtask

  // One fuse by the datasheet's steps. addr is set lead ns before prog_go, and once
  // prog_done is seen low the tester waits reaction ns, lowers prog_go and moves addr
  // to the fuse's complement. ok is prog_ok as read when prog_done is high again.
  task automatic program_by_steps(input logic [5:0] target, input real lead, input real reaction, output bit seen,
                                  output logic ok, output logic ok_at_fall, output real fall_delay);
    realtime raised;
    bit      low_seen, high_seen;
    addr = target;
    #(lead) prog_go = 1'b1;
    raised = $realtime;
    wait_done(1'b0, 1000.0, low_seen);
    fall_delay = $realtime - raised;
    ok_at_fall = prog_ok;
    #(reaction);
    prog_go = 1'b0;
    addr = ~target;
    wait_done(1'b1, 10000.0, high_seen);
    ok = prog_ok;
    seen = low_seen && high_seen;
  endtask

  task automatic check_outputs(input string name);
    check({name, ": at most one csel, wlr, wlp and col_prog high, no unknown output"}, select_errors == 0);
    check({name, ": wrapper outputs"}, wrapper_errors == 0);
    check({name, ": valid and data 0, pd_a 0"}, program_errors == 0 && pd_a === 1'b0);
  endtask

  // The datasheet's steps over all 64 fuses in a scrambled order. The tester sets addr
  // 0 to 90 ns ahead of prog_go, reacts to prog_done at once or up to 34 ns later, and
  // moves addr as soon as prog_go falls. Every fifth fuse blows only to 1.95 Rcal, which
  // the verify reads as 0.
  task automatic run_datasheet_steps(input string name);
    bit         seen, blown_ok;
    logic       ok, ok_at_fall;
    logic [5:0] target;
    real        ratio [64];
    real        fall_delay, fall_least, fall_worst;
    int         missed, wrong_pulses, wrong_ok, not_cleared;
    enter_program_mode(name);
    missed = 0;
    wrong_pulses = 0;
    wrong_ok = 0;
    not_cleared = 0;
    fall_least = 1.0e9;
    fall_worst = 0.0;
    for (int k = 0; k < 64; k++) begin
      target = 6'(37 * k);
      ratio[target] = k % 5 == 3 ? 1.95 : 6.25;
      blown_ratio = ratio[target];
      clear_pulses();
      program_by_steps(target, (13 * k) % 100, (k % 3) * 17, seen, ok, ok_at_fall, fall_delay);
      if (!seen) missed++;
      if (!one_full_pulse(target)) wrong_pulses++;
      if (ok !== verify_passes(ratio[target])) wrong_ok++;
      if (ok_at_fall !== 1'b0) not_cleared++;
      if (fall_delay < fall_least) fall_least = fall_delay;
      if (fall_delay > fall_worst) fall_worst = fall_delay;
    end
    blown_ok = 1'b1;
    for (int i = 0; i < 64; i++) if (fuse[i] != ratio[i]) blown_ok = 1'b0;
    recording = 1'b0;
    prog_go = 1'b0;

    $display("note: %s: prog_done fell %0d to %0d ns after prog_go rose; wlp %0d ns, col_prog %0d ns ahead and behind",
             name, $rtoi(fall_least), $rtoi(fall_worst), $rtoi(wlp_fell - wlp_rose), $rtoi(wlp_rose - col_rose));
    check({name, ": prog_done fell and rose again for each of 64 fuses"}, missed == 0);
    check({name, ": each fuse one pulse of 50 cycles inside col_prog, no other fuse pulsed"}, wrong_pulses == 0);
    check({name, ": prog_ok as the verify of each fuse gives"}, wrong_ok == 0);
    check({name, ": prog_ok 0 when prog_done falls"}, not_cleared == 0);
    check({name, ": prog_done falls on the third falling edge after prog_go rises"},
          fall_least > 200.0 && fall_worst <= 300.0);
    check({name, ": every fuse blown, as its pulse left it"}, blown_ok);
    check({name, ": outputs move on falling edges only"}, edge_errors == 0);
    check_outputs(name);
  endtask

  // prog_ok sampled after every falling edge while watched
  bit watch_ok = 1'b0;
  int ok_highs = 0;

  always @(negedge clk) if (watch_ok) #1 if (prog_ok !== 1'b0) ok_highs++;

  // A tester that never lowers prog_go after its first request, over eight fuses. On
  // each it sets addr, waits for prog_done low and then high, up to 12 us. A passing
  // fuse before them leaves prog_ok at 1, and the held request's fuse fails its verify,
  // so a stale prog_ok would read 1.
  task automatic run_held_go(input string name);
    bit   seen, low_seen, high_seen;
    logic ok, ok_at_fall;
    real  fall_delay;
    int   lows, highs;
    realtime lowered;
    enter_program_mode(name);
    blown_ratio = 6.25;
    clear_pulses();
    program_by_steps(6'd5, 20.0, 0.0, seen, ok, ok_at_fall, fall_delay);
    check({name, ": fuse 5 by the steps, prog_ok 1"}, seen && ok === 1'b1 && one_full_pulse(6'd5));

    blown_ratio = 1.95;
    clear_pulses();
    lows = 0;
    highs = 0;
    ok_highs = 0;
    for (int k = 0; k < 8; k++) begin
      addr = 6'd40 + 6'(k);
      #20 prog_go = 1'b1;
      wait_done(1'b0, 1000.0, low_seen);
      if (low_seen) lows++;
      if (k == 0) watch_ok = 1'b1;
      wait_done(1'b1, 12000.0, high_seen);
      if (high_seen) highs++;
    end
    watch_ok = 1'b0;
    check({name, ": one pulse, on fuse 40, for eight requests"}, one_full_pulse(6'd40));
    check({name, ": prog_done low from the first request on while prog_go stays high"}, lows == 8 && highs == 0);
    check({name, ": prog_ok 0 at every edge from the first request on"}, ok_highs == 0);

    #7 prog_go = 1'b0;
    lowered = $realtime;
    wait_done(1'b1, 1000.0, seen);
    $display("note: %s: prog_done rose %0d ns after prog_go fell, past the verify", name,
             $rtoi($realtime - lowered));
    check({name, ": prog_done rises on the third edge after prog_go falls, with prog_ok 0"},
          seen && prog_ok === 1'b0 && $realtime - lowered > 200.0 && $realtime - lowered < 300.0);
    repeat (100) @(negedge clk);
    check({name, ": no pulse after prog_go falls"}, pulse_total() == 1 && prog_done === 1'b1);
    recording = 1'b0;
    check({name, ": outputs move on falling edges only"}, edge_errors == 0);
    check_outputs(name);
  endtask

  // prog_go high for 60 and 90 ns at ten phases of the clock, with prog_done high and
  // prog_ok 1 from a passing fuse: none is taken. Then a tester that lowers prog_go for
  // only 40 ns between fuses, after waiting on prog_done low and then high, up to 3 us
  // on the first fuse (in its pulse) and 6 us on the others (in the verify or past it).
  task automatic run_short_go(input string name);
    bit   seen, low_seen, high_seen;
    logic ok, ok_at_fall;
    real  fall_delay;
    int   moved, lows, highs;
    real  widths [2];
    widths = '{60.0, 90.0};
    enter_program_mode(name);
    blown_ratio = 6.25;
    clear_pulses();
    program_by_steps(6'd17, 0.0, 5.0, seen, ok, ok_at_fall, fall_delay);
    check({name, ": fuse 17 by the steps, prog_ok 1"}, seen && ok === 1'b1 && one_full_pulse(6'd17));

    clear_pulses();
    moved = 0;
    foreach (widths[w])
      for (int phase = 5; phase < 100; phase += 10) begin
        addr = 6'd18;
        @(negedge clk);
        #(phase) prog_go = 1'b1;
        #(widths[w]) prog_go = 1'b0;
        repeat (6) begin
          @(negedge clk);
          #1 if (prog_done !== 1'b1 || prog_ok !== 1'b1) moved++;
        end
      end
    check({name, ": no pulse from 20 short highs, prog_done and prog_ok held at 1"}, pulse_total() == 0 && moved == 0);

    blown_ratio = 1.95;
    lows = 0;
    highs = 0;
    for (int k = 0; k < 8; k++) begin
      addr = 6'd48 + 6'(k);
      prog_go = 1'b1;
      wait_done(1'b0, 1000.0, low_seen);
      if (low_seen) lows++;
      wait_done(1'b1, k == 0 ? 3000.0 : 6000.0, high_seen);
      if (high_seen) highs++;
      #7 prog_go = 1'b0;
      #40 prog_go = 1'b1;
    end
    check({name, ": 40 ns lows between eight fuses, one pulse, on fuse 48"}, one_full_pulse(6'd48));
    check({name, ": prog_done low from the first request on, the 40 ns lows unseen"}, lows == 8 && highs == 0);
    prog_go = 1'b0;
    wait_done(1'b1, 1000.0, seen);
    check({name, ": prog_done rises once prog_go stays low, with fuse 48's prog_ok 0"}, seen && prog_ok === 1'b0);
    repeat (100) @(negedge clk);
    check({name, ": no pulse after prog_go falls"}, pulse_total() == 1);
    recording = 1'b0;
    check({name, ": outputs move on falling edges only"}, edge_errors == 0);
    check_outputs(name);
  endtask

  // prog_go raised while a pulse or its verify runs. In the first request it rises
  // and falls in the pulse, from the pulse into the verify's calibration, and in the
  // verify. In the second it rises in the verify and stays high 20 cycles past it.
  // Edge n counts falling edges from the one that takes the request.
  task automatic run_busy_go(input string name);
    bit   seen, done_ok, first_ok;
    int   n;
    enter_program_mode(name);

    blown_ratio = 6.25;
    clear_pulses();
    addr = 6'd33;
    #20 prog_go = 1'b1;
    wait_done(1'b0, 1000.0, seen);
    prog_go = 1'b0;
    addr = ~6'd33;
    done_ok = seen;
    for (n = 1; n <= 100; n++) begin
      @(negedge clk);
      if (n == 20 || n == 45 || n == 66) #30 prog_go = 1'b1;
      if (n == 30 || n == 62 || n == 70) #1 prog_go = 1'b0;
      #1;
      if (n < VerifyNormal && prog_done !== 1'b0) done_ok = 1'b0;
      if (n >= VerifyNormal && prog_done !== 1'b1) done_ok = 1'b0;
    end
    first_ok = prog_ok === verify_passes(6.25);
    check({name, ": highs in the pulse and verify, one pulse on fuse 33"}, one_full_pulse(6'd33));
    check({name, ": prog_done rises 75 cycles after the accepting edge, prog_ok as the verify gives"},
          done_ok && first_ok);

    blown_ratio = 1.95;
    clear_pulses();
    addr = 6'd34;
    #20 prog_go = 1'b1;
    wait_done(1'b0, 1000.0, seen);
    prog_go = 1'b0;
    addr = ~6'd34;
    done_ok = seen;
    for (n = 1; n <= 200; n++) begin
      @(negedge clk);
      if (n == 66) #30 prog_go = 1'b1;
      if (n == VerifyNormal + 20) #1 prog_go = 1'b0;
      #1;
      if (n < VerifyNormal + 23 && prog_done !== 1'b0) done_ok = 1'b0;
      if (n >= VerifyNormal + 23 && prog_done !== 1'b1) done_ok = 1'b0;
    end
    check({name, ": high from the verify on, one pulse on fuse 34"}, one_full_pulse(6'd34));
    check({name, ": prog_done low until the third edge after prog_go falls, then high with prog_ok 0"},
          done_ok && prog_ok === 1'b0);
    recording = 1'b0;
    check({name, ": outputs move on falling edges only"}, edge_errors == 0);
    check_outputs(name);
  endtask

  // program line flops, and the pins' lines after a prog_en low
  realtime state_wlp_rose, state_wlp_fell, state_col_rose, state_col_fell;
  bit      watch_lines = 1'b0;
  int      line_returns = 0;

  always @(posedge (|dut.wlp_state)) state_wlp_rose = $realtime;
  always @(negedge (|dut.wlp_state)) state_wlp_fell = $realtime;
  always @(posedge (|dut.col_prog_state)) state_col_rose = $realtime;
  always @(negedge (|dut.col_prog_state)) state_col_fell = $realtime;
  always @(wlp or col_prog) if (watch_lines && (wlp !== 8'd0 || col_prog !== 8'd0)) line_returns++;

  // prog_en low 30 ns after pulse edge first (wlp rose on edge 1) for low ns, or until
  // prog_done has risen when low is 0. The lines fall with the pin, the pulse's flops end
  // in order, wlp first, and nothing drives the lines again. A passing fuse would read 1,
  // so prog_ok 0 shows the cut. A request after prog_en has been back for 1 us runs whole.
  task automatic run_enable_cut(input string name, input int first, input real low);
    bit      seen, done_ok;
    logic    ok, ok_at_fall;
    real     fall_delay;
    realtime cut;
    int      n;
    enter_program_mode(name);
    blown_ratio = 6.25;
    clear_pulses();
    line_returns = 0;
    addr = 6'd22;
    #20 prog_go = 1'b1;
    wait_done(1'b0, 1000.0, seen);
    prog_go = 1'b0;
    addr = ~6'd22;
    done_ok = seen;
    cut = 0.0;
    for (n = 1; n < 2 * VerifyNormal && prog_done !== 1'b1; n++) begin
      @(negedge clk);
      if (n == first) begin
        #30 prog_en = 1'b0;
        cut = $realtime;
        watch_lines = 1'b1;
        if (low > 0.0) fork
          #(low) prog_en = 1'b1;
        join_none
      end
    end
    wait_done(1'b1, 100.0, seen);
    done_ok &= seen;
    watch_lines = 1'b0;
    $display("note: %s: the fuse got %0d ns, the flops ended wlp %0d ns after prog_en fell and col_prog %0d ns after wlp",
             name, $rtoi(fuse_on[22]), $rtoi(state_wlp_fell - cut), $rtoi(state_col_fell - state_wlp_fell));
    check({name, ": wlp and col_prog low from prog_en's fall to prog_done, one pulse, cut short"},
          line_returns == 0 && fuse_pulses[22] == 1 && pulse_total() == 1 && !fuse_lit[22] &&
          fuse_on[22] == 100.0 * (first - 1) + 30.0);
    check({name, ": the pulse's flops end wlp first and col_prog a cycle later, neither rising again"},
          state_wlp_fell > cut && state_col_fell - state_wlp_fell == 100.0 && state_wlp_rose < cut &&
          state_col_rose < cut);
    check({name, ": prog_done rises after the verify, with prog_ok 0"}, done_ok && prog_ok === 1'b0);

    if (low == 0.0) prog_en = 1'b1;
    wait (prog_en === 1'b1);
    #1000;
    clear_pulses();
    program_by_steps(6'd23, 10.0, 0.0, seen, ok, ok_at_fall, fall_delay);
    check({name, ": the next fuse, with prog_en high, gets a whole pulse and prog_ok 1"},
          seen && ok === 1'b1 && one_full_pulse(6'd23));
    recording = 1'b0;
    check_outputs(name);
  endtask

  // Times for the datasheet, measured on the pins at phases of prog_go against the clock
  // 5 to 95 ns after a falling edge. addr is wrong until 190 ns after prog_go rises.
  // A high or low is taken when the controller acts on it: prog_done falls, or prog_done
  // rises in the wait past a verify. The 1 us high and low time prog_done's fall and rise. After a low that releases prog_done, the high that
  // follows is a new request exactly when it comes after prog_done's rise.
  task automatic run_timing_notes(input string name);
    bit      seen, low_seen, wrong_lands, new_rule;
    logic    ok, ok_at_fall;
    real     widths [7];
    int      taken [7];
    int      released [7];
    real     fall_least, fall_worst, rise_least, rise_worst, delay;
    realtime raised, lowered, risen;
    widths = '{60.0, 90.0, 110.0, 150.0, 190.0, 210.0, 1000.0};
    enter_program_mode(name);
    blown_ratio = 6.25;

    // prog_done's fall after prog_go rises, with addr late
    fall_least = 1.0e9;
    fall_worst = 0.0;
    wrong_lands = 1'b0;
    for (int phase = 5; phase < 100; phase += 10) begin
      clear_pulses();
      addr = 6'd60;
      @(negedge clk);
      #(phase) prog_go = 1'b1;
      raised = $realtime;
      #190 addr = 6'd61;
      wait_done(1'b0, 1000.0, low_seen);
      delay = $realtime - raised;
      if (delay < fall_least) fall_least = delay;
      if (delay > fall_worst) fall_worst = delay;
      prog_go = 1'b0;
      addr = 6'd62;
      wait_done(1'b1, 10000.0, seen);
      if (!low_seen || !seen || !one_full_pulse(6'd61)) wrong_lands = 1'b1;
    end
    $display("note: %s: prog_done fell %0d to %0d ns after prog_go rose, and addr was taken when set 190 ns after it",
             name, $rtoi(fall_least), $rtoi(fall_worst));
    check({name, ": prog_done falls 200 to 300 ns after prog_go, on addr as set 190 ns after prog_go"},
          !wrong_lands && fall_least > 200.0 && fall_worst < 300.0);

    // highs of each width with prog_done high
    for (int w = 0; w < 6; w++) begin
      taken[w] = 0;
      for (int phase = 5; phase < 100; phase += 10) begin
        clear_pulses();
        addr = 6'd8;
        @(negedge clk);
        #(phase) prog_go = 1'b1;
        #(widths[w]) prog_go = 1'b0;
        wait_done(1'b0, 500.0, low_seen);
        if (low_seen) begin
          taken[w]++;
          wait_done(1'b1, 10000.0, seen);
          if (!seen || !one_full_pulse(6'd8)) wrong_lands = 1'b1;
        end else if (pulse_total() != 0) wrong_lands = 1'b1;
      end
    end

    // lows of each width in the wait past a verify, with prog_go held from the request
    rise_least = 1.0e9;
    rise_worst = 0.0;
    new_rule = 1'b1;
    foreach (widths[w]) begin
      released[w] = 0;
      for (int phase = 5; phase < 100; phase += 10) begin
        addr = 6'd9;
        prog_go = 1'b1;
        wait_done(1'b0, 1000.0, low_seen);
        if (!low_seen) new_rule = 1'b0;
        #8000;
        @(negedge clk);
        #(phase) prog_go = 1'b0;
        lowered = $realtime;
        fork
          #(widths[w]) prog_go = 1'b1;
        join_none
        wait_done(1'b1, widths[w] + 400.0, seen);
        risen = $realtime;
        if (risen < lowered + widths[w]) #(lowered + widths[w] - risen);
        if (seen) begin
          released[w]++;
          if (w == 6) begin
            if (risen - lowered < rise_least) rise_least = risen - lowered;
            if (risen - lowered > rise_worst) rise_worst = risen - lowered;
          end
          wait_done(1'b0, 500.0, low_seen);
          if (low_seen != (risen < lowered + widths[w])) new_rule = 1'b0;
        end
        prog_go = 1'b0;
        wait_done(1'b1, 10000.0, seen);
        if (!seen) new_rule = 1'b0;
        repeat (2) @(negedge clk);
      end
    end
    recording = 1'b0;
    for (int w = 0; w < 6; w++)
      $display("note: %s: prog_go high for %0d ns taken at %0d of 10 phases, low for %0d ns at %0d of 10", name,
               $rtoi(widths[w]), taken[w], $rtoi(widths[w]), released[w]);
    $display("note: %s: prog_done rose %0d to %0d ns after prog_go fell in the wait past a verify", name,
             $rtoi(rise_least), $rtoi(rise_worst));
    check({name, ": highs under a cycle never taken, over two cycles always, each on addr"},
          !wrong_lands && taken[0] == 0 && taken[1] == 0 && taken[5] == 10);
    check({name, ": lows under a cycle never seen, over two cycles always"},
          released[0] == 0 && released[1] == 0 && released[5] == 10 && released[6] == 10);
    check({name, ": prog_done rises 200 to 300 ns after prog_go falls past a verify"},
          rise_least > 200.0 && rise_worst < 300.0);
    check({name, ": after a low that releases prog_done, a new request only from a high after its rise"}, new_rule);
    check_outputs(name);
  endtask

  // The edge after reset release on which margin, trim_ovr, trim_in and prog_en are
  // taken. Each holds its value from 1 ns after falling edge k - 1 to 1 ns after edge k
  // (counted from rst_n's rise), so the sequence that follows tells the edge. rst_n
  // rises on a falling edge, or 1 ns after a rising one.
  task automatic run_input_edges(input string name);
    int  taken_edge [2][2];
    bit  ok;
    for (int late = 0; late < 2; late++)
      for (int input_group = 0; input_group < 2; input_group++) begin
        taken_edge[late][input_group] = 0;
        for (int k = 1; k <= 4; k++) begin
          prog_go = 1'b0;
          assert_reset();
          program_run = 1'b0;
          settle_q = 1'b0;
          prog_en  = 1'b0;
          trim_ovr = 1'b0;
          trim_in  = 5'd0;
          margin   = 2'b00;
          pd       = 1'b0;
          repeat (3) @(negedge clk);
          if (late) begin
            @(posedge clk);
            #1 rst_n = 1'b1;
          end else begin
            @(negedge clk);
            rst_n = 1'b1;
          end
          for (int e = 0; e <= 24; e++) begin
            if (e > 0) @(negedge clk);
            #1;
            if (e == k - 1) begin
              if (input_group == 0) begin
                margin   = 2'b10;
                trim_ovr = 1'b1;
                trim_in  = 5'd5;
              end else begin
                prog_en = 1'b1;
              end
            end
            if (e == k) begin
              margin   = 2'b00;
              trim_ovr = 1'b0;
              trim_in  = 5'd0;
              prog_en  = 1'b0;
            end
            if (e == 6 && input_group == 0 && imode === 2'b10 && code === 5'd5 && round === 1'b0)
              taken_edge[late][input_group] += k;
            if (e == 24 && input_group == 1 && prog_done === 1'b1) taken_edge[late][input_group] += k;
          end
        end
      end
    $display("note: %s: margin, trim_ovr and trim_in taken on falling edge %0d after rst_n rises on a falling edge, %0d %s",
             name, taken_edge[0][0], taken_edge[1][0], "after it rises 1 ns past a rising edge");
    $display("note: %s: prog_en taken on falling edge %0d, and %0d", name, taken_edge[0][1], taken_edge[1][1]);
    ok = taken_edge[0][0] == FirstEdge && taken_edge[0][1] == FirstEdge && taken_edge[1][0] == FirstEdge + 1 &&
         taken_edge[1][1] == FirstEdge + 1;
    check({name, ": inputs taken on the first falling edge after the second rising edge from rst_n's rise"}, ok);
  endtask

  // power-up states
  // The controller's flops are loaded with a state drawn from a fixed seed, with one
  // wlp and one col_prog bit high, as if the supply had just come up. prog_en low must
  // hold both lines low whatever rst_n does. With prog_en high, a reset that is held
  // from power-up must clear them. Lines are sampled 1 ns after each clock edge and
  // halfway to the next.
  localparam int ResetNever   = 0;
  localparam int ResetLate    = 1;
  localparam int ResetAtStart = 2;

  int state_seed;

  function automatic int next_random();
    state_seed = (state_seed * 1103515245 + 12345) & 32'h7fffffff;
    return state_seed >> 16;
  endfunction

  // The synchroniser is loaded first and released, since a reset_n that falls clears
  // every flop, and a state in which it reads low is no hazard.
  task automatic load_power_up_state(input int seed, input bit held_lines);
    state_seed = seed;
    dut.reset_pipe = 2'b11;
    dut.phase = dut.phase.first();
    repeat (next_random() % 8) dut.phase = dut.phase.next();
    dut.count          = next_random();
    dut.trial          = next_random();
    dut.override       = next_random();
    dut.program_mode   = next_random();
    dut.verify         = next_random();
    dut.row            = next_random();
    dut.column         = next_random();
    dut.wlr            = 8'd1 << (next_random() % 8);
    dut.wlp_state      = 8'd1 << (next_random() % 8);
    dut.col_prog_state = 8'd1 << (next_random() % 8);
    dut.csel           = 11'd1 << (next_random() % 11);
    dut.code           = next_random();
    dut.round          = next_random();
    dut.cmp_en         = next_random();
    dut.eq             = next_random();
    dut.imode          = next_random();
    dut.valid          = next_random();
    dut.cal_err        = next_random();
    dut.prog_done      = next_random();
    dut.prog_ok        = next_random();
    dut.pd_sampled     = next_random();
    dut.pd_a           = next_random();
    dut.go_pipe        = next_random();
    dut.go_last        = next_random();
    dut.done_pipe      = next_random();
    dut.enable_pipe    = next_random();
    dut.pulse_cut      = next_random();
    // lines_armed set, so that only the pin holds the lines off
    dut.lines_armed    = 1'b1;
    // program mode's wait, in which nothing clocks the program lines
    if (held_lines) begin
      dut.phase        = dut.phase.first();
      repeat (5) dut.phase = dut.phase.next();
      dut.program_mode = 1'b1;
      dut.verify       = 1'b0;
      dut.prog_done    = 1'b1;
      dut.go_pipe      = 2'b11;
      dut.go_last      = 1'b1;
    end
  endtask

  task automatic run_power_up(input string name, input int seed, input int reset_case, input bit enable,
                              input bit held_lines);
    int       samples, held_samples, low_samples;
    realtime  start;
    bit       reset_seen, lines_before;

    // A reset held from power-up falls from unknown, so that its clear sees an edge.
    recording = 1'b0;
    program_run = 1'b1;
    prog_en  = enable;
    prog_go  = 1'b0;
    pd       = 1'b0;
    trim_ovr = 1'b0;
    trim_in  = 5'd0;
    margin   = 2'b00;
    addr     = 6'd0;
    rst_n    = reset_case == ResetAtStart ? 1'bx : 1'b1;
    load_power_up_state(seed, held_lines);
    #0.001 lines_before = wlp !== 8'd0 && col_prog !== 8'd0;
    if (reset_case == ResetAtStart) #0.001 rst_n = 1'b0;

    start = $realtime;
    samples = 0;
    held_samples = 0;
    low_samples = 0;
    reset_seen = reset_case == ResetAtStart;
    while ($realtime - start < 15000.0) begin
      @(clk);
      repeat (2) begin
        #1;
        if (reset_case == ResetLate && !reset_seen && $realtime - start >= 4000.0) begin
          rst_n = 1'b0;
          reset_seen = 1'b1;
          fork
            #1000 rst_n = 1'b1;
          join_none
        end
        if (reset_seen || enable == 1'b0) begin
          samples++;
          if (wlp === 8'd0 && col_prog === 8'd0) low_samples++;
          if (dut.wlp_state !== 8'd0 && dut.col_prog_state !== 8'd0) held_samples++;
        end
        #24;
      end
    end

    if (enable) begin
      check({name, ": wlp and col_prog high before the reset"}, lines_before);
      check({name, ": wlp and col_prog low at every sample after the reset"}, samples > 0 && low_samples == samples);
    end else begin
      check({name, ": wlp and col_prog low at every sample"}, samples > 0 && low_samples == samples);
      check({name, ": the flops held a wlp and a col_prog bit high"}, held_samples > 0);
    end
    if (held_lines && reset_case == ResetNever)
      check({name, ": the flops still hold them at the end"}, dut.wlp_state !== 8'd0 && dut.col_prog_state !== 8'd0);
  endtask

  // watchdog, in simulated time
  initial begin
    #50ms;
    $display("watchdog expired");
    $fatal(1);
  end

  string label;

  initial begin
    // power-up states, the first at time zero
    run_power_up("power-up, prog_en low, rst_n never falls, lines held in the wait", 0, ResetNever, 1'b0, 1'b1);
    for (int k = 0; k < 4; k++) begin
      run_power_up($sformatf("power-up %0d, prog_en low, rst_n never falls", k), 1001 + 7 * k, ResetNever, 1'b0,
                   1'b0);
      run_power_up($sformatf("power-up %0d, prog_en low, rst_n falls at 4 us", k), 2003 + 7 * k, ResetLate, 1'b0,
                   1'b0);
      run_power_up($sformatf("power-up %0d, prog_en high, rst_n low from power-up", k), 3005 + 7 * k, ResetAtStart,
                   1'b1, 1'b0);
    end
    run_power_up("power-up, prog_en low, rst_n falls at 4 us, lines held in the wait", 0, ResetLate, 1'b0, 1'b1);

    // setup: each mode's data tells the row and column order apart, and the tables differ in every bit
    for (int table_index = 0; table_index < 2; table_index++) begin
      load_table(table_index);
      for (int mode = 0; mode < 3; mode++) begin : order
        logic [63:0] bits, swapped, reversed;
        bits = expected_data(mode[1:0]);
        for (int r = 0; r < 8; r++)
          for (int c = 0; c < 8; c++) begin
            swapped[8 * c + r]  = bits[8 * r + c];
            reversed[8 * (7 - r) + c] = bits[8 * r + c];
          end
        check($sformatf("setup: table %0d mode %0d tells rows from columns and their order", table_index, mode),
              bits != swapped && bits != reversed && bits != 64'd0 && bits != '1);
      end
    end
    load_table(0);
    begin : complement
      logic [63:0] first;
      first = expected_data(2'b00);
      load_table(1);
      check("setup: the tables are complements in a normal read", expected_data(2'b00) == ~first);
    end

    // reads in each margin mode, calibrated and with trim_ovr
    for (int mode = 0; mode < 4; mode++) begin
      for (int table_index = 0; table_index < 2; table_index++) begin
        for (int value = 0; value < 2; value++) begin
          label = $sformatf("margin %b, table %0d, settle q %0d", mode[1:0], table_index, value);
          run_read({label, ", offset 1.9 mV"}, mode[1:0], 1'b0, 5'd0, 1.9, table_index, value[0], 0);
          run_read({label, ", offset -3.5 mV"}, mode[1:0], 1'b0, 5'd0, -3.5, table_index, value[0], 0);
        end
      end
      // With trim_ovr the code is trim_in, which here leaves 0.3 steps of residue.
      run_read($sformatf("margin %b, trim_ovr 12", mode[1:0]), mode[1:0], 1'b1, 5'd12,
               (16 - 12 + 0.3) * 1.5 - leg_mv(mode == 3 ? 2'b00 : mode[1:0]), 0, 1'b0, 0);
    end
    run_read("trim_ovr 0", 2'b00, 1'b1, 5'd0, (16 + 0.3) * 1.5, 1, 1'b1, 0);
    run_read("trim_ovr 31", 2'b00, 1'b1, 5'd31, (16 - 31 + 0.3) * 1.5, 1, 1'b0, 0);

    // cal_err at both ends of the trim, where the data are not the pattern
    run_read("offset +40 mV", 2'b00, 1'b0, 5'd0, 40.0, 0, 1'b0, NoData);
    run_read("offset -40 mV", 2'b00, 1'b0, 5'd0, -40.0, 0, 1'b1, NoData);
    run_read("low threshold, offset +20 mV", 2'b10, 1'b0, 5'd0, 20.0, 1, 1'b0, NoData);
    run_read("high threshold, offset -20 mV", 2'b01, 1'b0, 5'd0, -20.0, 1, 1'b0, NoData);

    // pd held from reset, honoured once valid
    run_read("pd held", 2'b01, 1'b0, 5'd0, 1.9, 1, 1'b1, PdHeld);

    // reset in the reads, then a clean read
    run_read("interrupted in row 3", 2'b00, 1'b0, 5'd0, 1.9, 0, 1'b0, Interrupt);
    run_read("after the interruption", 2'b00, 1'b0, 5'd0, 1.9, 0, 1'b0, 0);

    // program mode
    run_program("program, offset 1.9 mV, settle q 0", 1'b0, 5'd0, 1.9, 1'b0);
    run_program("program, offset -3.5 mV, settle q 1", 1'b0, 5'd0, -3.5, 1'b1);
    run_program("program, trim_ovr 21", 1'b1, 5'd21, (16 - 21 - 0.2) * 1.5 - leg_mv(2'b01), 1'b0);

    // The verify's search ends at code 31 with cal_err, where the blown fuse still reads 1
    // and every prog_ok must be 0. The power-up search on the normal leg ends at 29.
    run_program("program, offset -20 mV, verify out of codes", 1'b0, 5'd0, -20.0, 1'b0);
    run_reset_in_pulse("reset in a pulse");
    run_enable_in_pulse("prog_en dropped in a pulse");
    run_program("program after a reset in a pulse", 1'b0, 5'd0, 1.9, 1'b1);

    // the handshake as testers run it, prog_en lows in a pulse, and the datasheet's times
    run_datasheet_steps("datasheet steps, 64 fuses");
    run_held_go("prog_go held high");
    run_short_go("prog_go too short");
    run_busy_go("prog_go in a pulse and its verify");
    run_enable_cut("prog_en low from pulse cycle 12", 12, 0.0);
    run_enable_cut("prog_en low for 40 cycles from pulse cycle 5", 5, 4000.0);
    run_enable_cut("prog_en low for 30 ns in pulse cycle 20", 20, 30.0);
    run_timing_notes("handshake times");
    run_input_edges("input edges");
    run_read("read after program mode", 2'b10, 1'b0, 5'd0, 1.9, 0, 1'b1, 0);

    report_checks();
    $finish;
  end

endmodule
