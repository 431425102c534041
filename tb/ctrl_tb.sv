// Self-checking testbench of etfuse_ctrl around a behavioural comparator and clock gate
`timescale 1ns / 1ps

module ctrl_tb;

  // Rising edges come at 50 + 100 k ns. A sequence is counted from the falling
  // edge before the rising edge that takes the release, so rising edge n comes
  // 50 + 100 (n - 1) ns after it. The last settle step strobes once at edge 9,
  // and the trials or reads strobe from edge 11. The reads end after edge 36
  // (5.05 us for a release at 1.5 us), or edge 26 with trim_ovr, and valid
  // follows one cycle later.
  localparam int EdgesNormal   = 60;
  localparam int DoneNormal    = 36;
  localparam int DoneOverride  = 26;
  localparam int ValidNormal   = DoneNormal + 1;
  localparam int ValidOverride = DoneOverride + 1;
  localparam int ReadNormal    = 20;
  localparam int ReadOverride  = 10;
  localparam int SettleStrobe  = 9;
  localparam int FirstStrobe   = 11;

  // options of a run
  localparam int PdEarly            = 1;
  localparam int PdHeld             = 2;
  localparam int PdAfter            = 4;
  localparam int ToggleOverride     = 8;
  localparam int Interrupt          = 16;
  localparam int ReleaseBefore      = 32;
  localparam int ReleaseAt          = 64;
  localparam int ReleaseNonblocking = 128;
  localparam int ReleaseAfter       = 256;
  localparam int ToggleMargin       = 512;

  `include "etfuse_signals.svh"

  initial {rst_n, pd, trim_ovr, trim_in, margin} = '0;

  `include "bench.svh"
  `include "checks.svh"

  etfuse_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .q        (q),
    .pd       (pd),
    .trim_ovr (trim_ovr),
    .trim_in  (trim_in),
    .margin   (margin),
    .sel      (sel),
    .code     (code),
    .round    (round),
    .cmp_en   (cmp_en),
    .eq       (eq),
    .pd_a     (pd_a),
    .imode    (imode),
    .valid    (valid),
    .cal_err  (cal_err),
    .data     (data)
  );

  // front end model
  // Each fuse is a resistance in units of Rcal. The fuse branch carries 20 uA
  // times current_scale(), so Rcal gives 160 mV at ncom in a normal read, and a
  // fuse at 1 +- 6 / 160 Rcal is the +-6 mV fuse of the reads. imode[0] halves
  // the current and imode[1] doubles it, and a wrong imode while Rcal is
  // selected moves the calibration by 80 mV or more.
  localparam real RcalMv = 160.0;

  real        offset_mv = 0.0;
  real        step_mv = 1.5;
  real        fuse_ratio [8];

  function automatic real input_mv();
    real total;
    real scale;
    total = offset_mv;
    scale = current_scale(imode);
    for (int i = 0; i < 8; i++) if (sel[i]) total += (scale * fuse_ratio[i] - 1.0) * RcalMv;
    if (sel[8]) total += (scale - 1.0) * RcalMv;
    return total + trim_mv(code, round, step_mv);
  endfunction

  task automatic set_pattern(input logic [7:0] bits);
    for (int i = 0; i < 8; i++) fuse_ratio[i] = 1.0 + (bits[i] ? 6.0 : -6.0) / RcalMv;
  endtask

  // Fuses for the margin modes: 0.3 to 3.5 Rcal, none within 10 % of 0.5, 1 or 2 Rcal.
  real margin_ratio [8] = '{0.3, 0.7, 1.4, 2.8, 0.45, 0.9, 1.8, 3.5};

  function automatic logic [7:0] margin_data(input logic [1:0] mode);
    logic [7:0] bits;
    for (int i = 0; i < 8; i++) bits[i] = current_scale(mode == 2'b11 ? 2'b00 : mode) * margin_ratio[i] > 1.0;
    return bits;
  endfunction

  // The latch powers up in an unknown state and holds each decision until the next strobe.
  // The first decision after a release is taken from settle_q instead of the input,
  // and every case runs with both values, because the controller must drop it.
  logic settle_q = 1'b0;
  bit   settle_pending = 1'b0;

  always @(posedge strobe) begin
    if (settle_pending) q <= #3 settle_q;
    else                q <= #3 (input_mv() > 0.0);
    settle_pending = 1'b0;
  end

  // sel and code settle for 150 ns before each strobe, checked in the strobe record
  int      select_errors = 0;
  realtime select_changed = 0.0;

  always @(sel or code) select_changed = $realtime;

  // strobe record
  localparam int StrobeSlots = 32;
  bit         recording = 1'b0;
  realtime    release_time;
  int         strobe_total;
  realtime    strobe_time [StrobeSlots];
  realtime    strobe_width [StrobeSlots];
  logic [4:0] strobe_code [StrobeSlots];
  logic [8:0] strobe_sel [StrobeSlots];
  logic       strobe_round [StrobeSlots];
  logic [1:0] strobe_imode [StrobeSlots];
  logic       strobe_decision [StrobeSlots];

  always @(posedge strobe) begin
    if (recording) begin
      if (strobe_total < StrobeSlots) begin
        strobe_time[strobe_total]     = $realtime;
        strobe_width[strobe_total]    = 0.0;
        strobe_code[strobe_total]     = code;
        strobe_sel[strobe_total]      = sel;
        strobe_round[strobe_total]    = round;
        strobe_imode[strobe_total]    = imode;
        strobe_decision[strobe_total] = input_mv() > 0.0;
      end

      // The settle strobe's decision is dropped, so sel and code need only be held
      // for 150 ns or more before it.
      if (select_changed > release_time) begin
        if (strobe_total == 0 ? $realtime - select_changed < 150.0 : $realtime - select_changed != 150.0)
          select_errors++;
      end
      strobe_total++;
    end
  end

  always @(negedge strobe) begin
    if (recording && strobe_total > 0 && strobe_total <= StrobeSlots)
      strobe_width[strobe_total - 1] = $realtime - strobe_time[strobe_total - 1];
  end

  // equaliser: open from the falling edge before each strobe to the falling edge after it
  int      eq_errors = 0;
  realtime last_falling = 0.0;
  realtime eq_opened = -1.0;

  always @(negedge clk) last_falling = $realtime;

  always @(eq) begin
    if (recording && $realtime != last_falling) eq_errors++;
    if (eq === 1'b0) eq_opened = $realtime;
  end

  // imode moves only on a falling edge that also moves sel
  int      imode_errors = 0;
  realtime sel_changed = -1.0;

  always @(sel) sel_changed = $realtime;

  always @(imode) begin
    #0;
    if (recording && ($realtime != last_falling || $realtime != sel_changed)) imode_errors++;
  end

  always @(posedge strobe) begin
    if (recording && (eq !== 1'b0 || eq_opened != $realtime - 50.0)) eq_errors++;
  end

  always @(posedge clk) begin
    #1;
    if (recording && eq !== !strobe) eq_errors++;
  end

  always @(negedge clk) begin
    #1;
    if (recording && eq !== !cmp_en) eq_errors++;
  end

  // Power-off model of the gated supply. The sequencer's outputs are unknown while
  // its header is open, and its registers come back unknown (all but the phase, whose
  // enum type takes no unknown in Icarus), so an output that is
  // not clamped or retained goes unknown and is counted below.
  int sleeps = 0;

  always @(dut.sleep) begin
    if (dut.sleep === 1'b1) begin
      sleeps++;
      force dut.seq_sel = 'x;
      force dut.seq_code = 'x;
      force dut.seq_round = 1'bx;
      force dut.seq_cmp_en = 1'bx;
      force dut.seq_eq = 1'bx;
      force dut.seq_imode = 'x;
      force dut.seq_valid = 1'bx;
      force dut.seq_cal_err = 1'bx;
      force dut.seq_data = 'x;
    end else if (dut.sleep === 1'b0 && sleeps > 0) begin
      release dut.seq_sel;
      release dut.seq_code;
      release dut.seq_round;
      release dut.seq_cmp_en;
      release dut.seq_eq;
      release dut.seq_imode;
      release dut.seq_valid;
      release dut.seq_cal_err;
      release dut.seq_data;
    end
    // A reset that ends the power-down holds the sequencer at its reset values instead.
    if (dut.sleep === 1'b0 && sleeps > 0 && dut.reset_n === 1'b1) begin
      dut.sequencer.count    = 'x;
      dut.sequencer.trial    = 'x;
      dut.sequencer.override = 1'bx;
      dut.sequencer.mode     = 'x;
      dut.sequencer.imode    = 'x;
      dut.sequencer.sel      = 'x;
      dut.sequencer.code     = 'x;
      dut.sequencer.round    = 1'bx;
      dut.sequencer.cmp_en   = 1'bx;
      dut.sequencer.eq       = 1'bx;
      dut.sequencer.valid    = 1'bx;
      dut.sequencer.cal_err  = 1'bx;
      dut.sequencer.data     = 'x;
    end
  end

  // data and cal_err settle a cycle before valid rises
  realtime data_changed = 0.0;
  realtime valid_rose = 0.0;

  always @(data or cal_err) data_changed = $realtime;
  always @(posedge valid) valid_rose = $realtime;

  // one-hot and unknown outputs at every clock edge
  bit armed = 1'b0;
  int onehot_errors = 0;
  int unknown_errors = 0;

  initial begin
    @(posedge clk);
    armed = 1'b1;
  end

  always @(clk) begin
    #1;
    if (armed) begin
      // $isunknown of a concatenation misfires in Icarus 13 here, so reduce the bits instead.
      if ((^{sel, code, round, cmp_en, eq, pd_a, imode, valid, cal_err, data}) === 1'bx) begin
        if (unknown_errors == 0)
          $display("unknown output at %0t: sel %b code %b round %b cmp_en %b eq %b pd_a %b imode %b valid %b %s",
                   $time, sel, code, round, cmp_en, eq, pd_a, imode, valid,
                   $sformatf("cal_err %b data %b", cal_err, data));
        unknown_errors++;
      end
      if (!$onehot(sel)) onehot_errors++;
    end
  end

  function automatic bit at_reset_values();
    return sel === 9'h100 && code === 5'd16 && round === 1'b1 && cmp_en === 1'b0 && eq === 1'b1 &&
           pd_a === 1'b0 && imode === 2'b00 && valid === 1'b0 && cal_err === 1'b0 && data === 8'h00;
  endfunction

  // outputs expected after rising edge n of a sequence
  logic [1:0] active_mode = 2'b00;

  function automatic bit sequence_matches(input int n, input bit override, input logic [4:0] trim,
                                          input logic [4:0] held_code);
    int         read_edge, done_edge, valid_edge;
    bit         expected_cmp_en, expected_valid, expected_round;
    logic [8:0] expected_sel;
    read_edge  = override ? ReadOverride : ReadNormal;
    done_edge  = override ? DoneOverride : DoneNormal;
    valid_edge = override ? ValidOverride : ValidNormal;
    expected_cmp_en = n == SettleStrobe || (n >= FirstStrobe && n < done_edge && n % 2 == 1);
    expected_sel    = (n >= read_edge && n < done_edge) ? 9'h001 << ((n - read_edge) / 2) : 9'h100;
    expected_valid  = n >= valid_edge;
    expected_round  = override ? n < 3 : n < read_edge;
    if (cmp_en !== expected_cmp_en || sel !== expected_sel || valid !== expected_valid || round !== expected_round)
      return 1'b0;
    if (imode !== ((n >= read_edge && n < done_edge) ? active_mode : 2'b00)) return 1'b0;
    if (n < 3 && code !== 5'd16) return 1'b0;
    if (override && n >= 3 && code !== trim) return 1'b0;
    if (!override && n < 10 && code !== 5'd16) return 1'b0;
    if (n > read_edge && code !== held_code) return 1'b0;
    return 1'b1;
  endfunction

  // one power-up sequence
  task automatic run_once(input string name, input real offset, input real step, input logic [7:0] bits,
                          input bit override, input logic [4:0] trim, input int expected_code,
                          input bit expected_error, input bit read_check, input int options,
                          input logic [1:0] mode);
    int         read_edge, done_edge, valid_edge, edges, strobes_expected, trial, next_trial, bit_index;
    int         expected_pd_a, first_valid;
    logic [4:0] held_code;
    logic [7:0] held_data;
    bit         pd_before, pd_earlier, reset_ok, sequence_ok, strobe_ok, trial_ok, pd_ok, hold_ok, pd_after_ok;
    bit         undecided, taken_early, early_ok, late_ok;
    real        fraction;
    int         n, k;
    int         sleeps_before;

    read_edge  = override ? ReadOverride : ReadNormal;
    done_edge  = override ? DoneOverride : DoneNormal;
    valid_edge = override ? ValidOverride : ValidNormal;
    strobes_expected = 1 + (done_edge - FirstStrobe + 1) / 2;
    edges = (options & Interrupt) ? 25 : EdgesNormal;
    if (!override) begin
      fraction = offset / step - $floor(offset / step);
      if (fraction > 0.45 && fraction < 0.55 && offset > -16.0 * step && offset < 15.0 * step)
        $display("setup: offset of %s lies near a tie", name);
    end

    // asynchronous assertion, 20 ns after a falling edge
    @(negedge clk);
    #20;
    rst_n = 1'b0;
    #1;
    reset_ok = at_reset_values();
    settle_pending = 1'b1;
    offset_mv = offset;
    step_mv   = step;
    trim_ovr  = override;
    trim_in   = trim;
    margin    = mode;
    active_mode = mode == 2'b11 ? 2'b00 : mode;
    pd        = (options & PdHeld) != 0;
    repeat (4) @(posedge clk);
    #1;
    reset_ok &= at_reset_values();
    check({name, ": reset values"}, reset_ok);

    // Release. The synchroniser takes rst_n on the first rising edge at or after
    // it, and release_time is the falling edge just before that rising edge. On
    // the rising edge itself either edge may take it, so release_time starts at
    // the later one until the outputs tell.
    undecided = 1'b0;
    taken_early = 1'b0;
    if (options & ReleaseBefore) begin
      @(negedge clk);
      release_time = $realtime;
      #49 rst_n = 1'b1;
    end else if (options & ReleaseAt) begin
      @(negedge clk);
      release_time = $realtime + 100.0;
      #50 rst_n = 1'b1;
      undecided = 1'b1;
    end else if (options & ReleaseNonblocking) begin
      @(posedge clk);
      rst_n <= 1'b1;
      release_time = $realtime + 50.0;
      undecided = 1'b1;
    end else if (options & ReleaseAfter) begin
      @(posedge clk);
      #1 rst_n = 1'b1;
      @(negedge clk);
      release_time = $realtime;
    end else begin
      @(negedge clk);
      rst_n = 1'b1;
      release_time = $realtime;
    end
    strobe_total = 0;
    onehot_errors = 0;
    imode_errors = 0;
    eq_errors = 0;
    select_errors = 0;
    recording = 1'b1;

    sleeps_before = sleeps;
    sequence_ok = 1'b1;
    pd_ok       = 1'b1;
    hold_ok     = 1'b1;
    pd_after_ok = 1'b1;
    pd_before   = pd;
    pd_earlier  = pd;
    first_valid = 0;
    held_code   = 5'd16;
    held_data   = 8'h00;

    n = 0;
    while (n < edges) begin
      @(posedge clk);
      #1;
      n++;

      // release on a rising edge, taken there or one edge later
      if (undecided) begin
        late_ok  = sequence_matches(n, override, trim, held_code);
        early_ok = sequence_matches(n + 1, override, trim, held_code);
        if (early_ok != late_ok) begin
          undecided = 1'b0;
          if (early_ok) begin
            taken_early = 1'b1;
            release_time -= 100.0;
            n++;
          end
        end
      end

      // expected state after edge n
      expected_pd_a = n >= valid_edge && pd_earlier;
      if (n == read_edge) held_code = code;
      if (n == valid_edge) held_data = data;

      if (!sequence_matches(n, override, trim, held_code)) begin
        if (sequence_ok)
          $display("%s: edge %0d sel %h code %0d cmp_en %b valid %b round %b imode %b", name, n, sel, code, cmp_en,
                   valid, round, imode);
        sequence_ok = 1'b0;
      end
      if (valid === 1'b1 && first_valid == 0) first_valid = n;

      if (pd_a !== expected_pd_a[0]) pd_ok = 1'b0;
      if (n > valid_edge && (data !== held_data || code !== held_code || cal_err !== expected_error)) hold_ok = 1'b0;

      // stimulus for the next edge
      if (options & ToggleOverride) begin
        if (n == 4) trim_ovr = !override;
      end
      if (options & ToggleMargin) begin
        if (n == 4) margin = mode + 2'd1;
        if (n == 30) margin = ~mode;
      end
      if (options & PdEarly) begin
        if (n == 12) pd = 1'b1;
        if (n == 30) pd = 1'b0;
      end
      if (options & PdAfter) begin
        if (n == 40) pd = 1'b1;
        if (n == 43) pd_after_ok &= pd_a === 1'b1 && valid === 1'b1 && data === held_data && code === held_code;
        if (n == 44) pd = 1'b0;
        if (n == 47) pd_after_ok &= pd_a === 1'b0 && valid === 1'b1 && data === held_data;
      end
      pd_earlier = pd_before;
      pd_before  = pd;
    end
    recording = 1'b0;

    check({name, ": sequence"}, sequence_ok);
    if (options & (ReleaseAt | ReleaseNonblocking)) begin
      check({name, ": started on the release edge or the next"}, !undecided);
      if (taken_early) $display("%s: taken on the release edge", name);
      else if (!undecided) $display("%s: taken on the next rising edge", name);
    end
    check({name, ": sel one-hot"}, onehot_errors == 0);
    check({name, ": eq open around each strobe only"}, eq_errors == 0);
    check({name, ": imode moves with sel on a falling edge"}, imode_errors == 0);
    check({name, ": sel and code 150 ns before each strobe"}, select_errors == 0);
    if (options & Interrupt) return;

    check($sformatf("%s: valid at edge %0d", name, valid_edge), first_valid == valid_edge);
    check({name, ": data settled a cycle before valid"}, valid_rose - data_changed >= 100.0);

    // One strobe a step, a full clock pulse at the second edge of the step. Strobe
    // 0 is the settle strobe, and the trials or reads follow from strobe 1.
    strobe_ok = strobe_total == strobes_expected;
    for (k = 0; k < strobes_expected && k < strobe_total && k < StrobeSlots; k++) begin
      if (strobe_time[k] != release_time + 50.0 + 100.0 * ((k == 0 ? SettleStrobe : FirstStrobe + 2 * (k - 1)) - 1))
        strobe_ok = 1'b0;
      if (strobe_width[k] != 50.0) strobe_ok = 1'b0;
    end
    check({name, ": one strobe a step"}, strobe_ok);

    // settle strobe, on the calibration resistor with the start code
    check({name, ": settle strobe"}, strobe_total > 0 && strobe_sel[0] === 9'h100 &&
          strobe_code[0] === (override ? trim : 5'd16) && strobe_round[0] === !override &&
          strobe_imode[0] === 2'b00);

    // trial codes, one bit a step from the MSB, and the fuse reads
    trial_ok = strobe_total == strobes_expected;
    trial = 16;
    for (k = 1; k < strobes_expected && k < strobe_total && k < StrobeSlots; k++) begin
      if (!override && k <= 5) begin
        bit_index = 5 - k;
        if (strobe_code[k] !== trial[4:0] || strobe_sel[k] !== 9'h100 || strobe_round[k] !== 1'b1 ||
            strobe_imode[k] !== 2'b00)
          trial_ok = 1'b0;
        next_trial = strobe_decision[k] ? trial & ~(1 << bit_index) : trial;
        if (bit_index > 0) next_trial |= 1 << (bit_index - 1);
        trial = next_trial;
      end else begin
        if (strobe_sel[k] !== 9'h001 << (override ? k - 1 : k - 6) || strobe_round[k] !== 1'b0 ||
            strobe_code[k] !== held_code || strobe_imode[k] !== active_mode)
          trial_ok = 1'b0;
      end
    end
    check({name, override ? ": reads with the code held" : ": search and reads"}, trial_ok);

    check($sformatf("%s: code %0d", name, expected_code), code === expected_code[4:0]);
    check($sformatf("%s: cal_err %0d", name, expected_error), cal_err === expected_error);
    if (read_check) check($sformatf("%s: data %h", name, bits), data === bits);
    check({name, ": pd_a"}, pd_ok);
    check({name, ": outputs held after valid"}, hold_ok && sel === 9'h100 && cmp_en === 1'b0 && imode === 2'b00);
    if (options & PdAfter) check({name, ": pd after valid"}, pd_after_ok && sleeps > sleeps_before);
  endtask

  // each case with the settle decision at 0 and at 1
  task automatic run(input string name, input real offset, input real step, input logic [7:0] bits,
                     input bit override, input logic [4:0] trim, input int expected_code,
                     input bit expected_error, input bit read_check, input int options);
    set_pattern(bits);
    for (int value = 0; value < 2; value++) begin
      settle_q = value[0];
      run_once($sformatf("%s, settle q %0d", name, value), offset, step, bits, override, trim, expected_code,
               expected_error, read_check, options, 2'b00);
    end
  endtask

  // a margin mode on the fuses of margin_ratio, which read differently in every mode
  task automatic run_margin(input string name, input logic [1:0] mode, input real offset, input bit override,
                            input logic [4:0] trim, input int expected_code, input int options);
    foreach (fuse_ratio[i]) fuse_ratio[i] = margin_ratio[i];
    for (int value = 0; value < 2; value++) begin
      settle_q = value[0];
      run_once($sformatf("%s, margin %b, settle q %0d", name, mode, value), offset, 1.5, margin_data(mode), override,
               trim, expected_code, 1'b0, 1'b1, options, mode);
    end
  endtask

  // watchdog, in simulated time
  initial begin
    #5ms;
    $display("watchdog expired");
    $fatal(1);
  end

  real   steps [3];
  real   offsets [5];
  int    trims [5];
  int    releases [5];
  string release_names [5];
  string label;

  initial begin
    steps   = '{1.1, 1.5, 1.9};
    offsets = '{0.0, 4.3, -7.7, 12.9, -13.1};
    trims   = '{16, 0, 31, 9, 22};
    releases      = '{0, ReleaseBefore, ReleaseAt, ReleaseNonblocking, ReleaseAfter};
    release_names = '{"release on a falling edge", "release 1 ns before a rising edge",
                      "release at a rising edge", "nonblocking release at a rising edge",
                      "release 1 ns after a rising edge"};

    // Rounding. A trial keeps its bit while offset + (code - 16) s - s/2 is not
    // above zero, so the search ends at the code nearest 16 - offset / s. At
    // +0.6 s the first trial (code 16) sees +0.1 s, clears bit 4 and settles at
    // 15, which leaves a read residue of -0.4 s. At -0.6 s every trial above 17
    // sees q = 1 and 17 itself sees -0.1 s, so the search ends at 17.
    foreach (steps[i]) begin
      label = $sformatf("s %.1f mV", steps[i]);
      run({label, ", offset 0"},       0.0,             steps[i], 8'h1D, 0, 0, 16, 0, 1, 0);
      run({label, ", offset +0.4 s"},  0.4 * steps[i],  steps[i], 8'h1D, 0, 0, 16, 0, 1, 0);
      run({label, ", offset -0.4 s"}, -0.4 * steps[i],  steps[i], 8'h1D, 0, 0, 16, 0, 1, 0);
      run({label, ", offset +0.6 s"},  0.6 * steps[i],  steps[i], 8'h1D, 0, 0, 15, 0, 1, 0);
      run({label, ", offset -0.6 s"}, -0.6 * steps[i],  steps[i], 8'h1D, 0, 0, 17, 0, 1, 0);
    end

    // beyond the trim reach
    run("offset +20 s", 20.0 * 1.5, 1.5, 8'h1D, 0, 0, 0, 1, 0, 0);
    run("offset -20 s", -20.0 * 1.5, 1.5, 8'h1D, 0, 0, 31, 1, 0, 0);

    // patterns after calibration
    foreach (offsets[j]) begin
      run($sformatf("0x1D, s 1.1 mV, offset %.1f mV", offsets[j]), offsets[j], 1.1, 8'h1D, 0, 0,
          nearest_code(offsets[j], 1.1), 0, 1, 0);
      run($sformatf("0xB2, s 1.1 mV, offset %.1f mV", offsets[j]), offsets[j], 1.1, 8'hB2, 0, 0,
          nearest_code(offsets[j], 1.1), 0, 1, 0);
      run($sformatf("0x1D, s 1.9 mV, offset %.1f mV", offsets[j]), offsets[j], 1.9, 8'h1D, 0, 0,
          nearest_code(offsets[j], 1.9), 0, 1, 0);
      run($sformatf("0xB2, s 1.9 mV, offset %.1f mV", offsets[j]), offsets[j], 1.9, 8'hB2, 0, 0,
          nearest_code(offsets[j], 1.9), 0, 1, 0);
    end
    run("0x00", 3.1, 1.5, 8'h00, 0, 0, nearest_code(3.1, 1.5), 0, 1, 0);
    run("0xFF", 3.1, 1.5, 8'hFF, 0, 0, nearest_code(3.1, 1.5), 0, 1, 0);

    // Override. The offset is set so that trim_in leaves a residue of +0.3 s in
    // the reads, and trim_in of 0 and 31 must not raise cal_err.
    foreach (trims[j]) begin
      run($sformatf("override, trim_in %0d", trims[j]), (16 - trims[j] + 0.3) * 1.5, 1.5, 8'h1D,
          1, trims[j][4:0], trims[j], 0, 1, 0);
    end

    // With the override the offset stays untrimmed: +8 mV reads every fuse as 1.
    run("override, untrimmed +8 mV", 8.0, 1.5, 8'h1D, 1, 5'd16, 16, 0, 0, 0);
    check("override, untrimmed +8 mV: data ff", data === 8'hFF);

    // trim_ovr counts only at reset release
    run("trim_ovr raised after release", 0.4 * 1.5, 1.5, 8'hB2, 0, 5'd3, 16, 0, 1, ToggleOverride);
    run("trim_ovr dropped after release", (16 - 9 + 0.3) * 1.5, 1.5, 8'hB2, 1, 5'd9, 9, 0, 1, ToggleOverride);

    // power-down
    run("pd during calibration and reads", 2.0, 1.5, 8'h1D, 0, 0, nearest_code(2.0, 1.5), 0, 1, PdEarly | PdAfter);
    run("pd held from reset", -2.0, 1.5, 8'hB2, 0, 0, nearest_code(-2.0, 1.5), 0, 1, PdHeld);
    run("pd after valid, override", 0.3 * 1.5, 1.5, 8'h1D, 1, 5'd16, 16, 0, 1, PdAfter);

    // reset in the middle of the reads, then a clean sequence
    run("interrupted in the reads", 5.0, 1.5, 8'h1D, 0, 0, 0, 0, 0, Interrupt);
    check("interrupted in the reads: outputs left mid-read", valid === 1'b0 && sel[8] === 1'b0);
    run("after the interruption", 5.0, 1.5, 8'h1D, 0, 0, nearest_code(5.0, 1.5), 0, 1, 0);

    // Release near a rising edge. Releases 1 ns before and after the edge start
    // a cycle apart, and one on the edge may start on either cycle. Every one
    // must give the code and data of a release on a falling edge.
    foreach (releases[j]) begin
      run({"0x1D, offset 4.3 mV, ", release_names[j]}, 4.3, 1.5, 8'h1D, 0, 0, nearest_code(4.3, 1.5), 0, 1,
          releases[j]);
      run({"override, trim_in 9, 0xB2, ", release_names[j]}, (16 - 9 + 0.3) * 1.5, 1.5, 8'hB2, 1, 5'd9, 9, 0, 1,
          releases[j]);
      run({"override, trim_in 16, ", release_names[j]}, 0.3 * 1.5, 1.5, 8'h1D, 1, 5'd16, 16, 0, 1, releases[j]);
    end

    // Margin modes. The fuses read 0x88 at the high threshold, 0xCC as normal (also
    // for 11) and 0xEE at the low threshold, while calibration runs at 20 uA in every mode.
    check("margin fuses read apart in the modes", margin_data(2'b01) == 8'h88 && margin_data(2'b00) == 8'hCC &&
          margin_data(2'b10) == 8'hEE && margin_data(2'b11) == 8'hCC);
    for (int mode = 0; mode < 4; mode++) begin
      run_margin("calibrated, offset 4.3 mV", mode[1:0], 4.3, 1'b0, 5'd0, nearest_code(4.3, 1.5), 0);
      run_margin("override, trim_in 9", mode[1:0], (16 - 9 + 0.3) * 1.5, 1'b1, 5'd9, 9, 0);
      run_margin("margin changed after release", mode[1:0], -2.0, 1'b0, 5'd0, nearest_code(-2.0, 1.5), ToggleMargin);
      run_margin("override, margin changed after release", mode[1:0], 0.3 * 1.5, 1'b1, 5'd16, 16, ToggleMargin);
      run_margin("pd after valid", mode[1:0], 2.0, 1'b0, 5'd0, nearest_code(2.0, 1.5), PdAfter);
      foreach (releases[j]) begin
        if (releases[j] == 0) continue;
        run_margin({"calibrated, ", release_names[j]}, mode[1:0], 4.3, 1'b0, 5'd0, nearest_code(4.3, 1.5),
                   releases[j]);
        run_margin({"override, trim_in 22, ", release_names[j]}, mode[1:0], (16 - 22 + 0.3) * 1.5, 1'b1, 5'd22, 22,
                   releases[j] | ToggleMargin);
      end
    end

    // a mode taken at one release stays until the next reset, then the next one counts
    run_margin("high threshold", 2'b01, 1.0, 1'b0, 5'd0, nearest_code(1.0, 1.5), 0);
    run_margin("low threshold after it", 2'b10, 1.0, 1'b0, 5'd0, nearest_code(1.0, 1.5), 0);
    run_margin("normal after it", 2'b00, 1.0, 1'b0, 5'd0, nearest_code(1.0, 1.5), 0);

    check("no unknown output after the first clock edge in reset", unknown_errors == 0);

    report_checks();
    $finish;
  end

endmodule
