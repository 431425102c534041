// Sequencer of etfuse64's read and program paths. A read settles the path, trims the
// comparator on the margin mode's own calibration leg and reads the 64 fuses row by row
// with the code held. A read in a margin mode waits four more cycles before each strobe,
// since a fuse at the high threshold settles up to three times slower than at the normal
// one. In program mode it calibrates and raises prog_done, then runs a four-phase
// handshake: a prog_go that rises while prog_done is high gives one 50-cycle
// pulse on the fuse at addr and a verify read at the high threshold, and prog_done rises
// again with prog_ok only once that read has ended and prog_go is low. Each register
// group runs on a gated clock that passes only the edges on which it can change.
module etfuse64_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        q,
  input  logic        pd,
  input  logic        trim_ovr,
  input  logic [4:0]  trim_in,
  input  logic        prog_en,
  input  logic        prog_go,
  input  logic [5:0]  addr,
  input  logic [1:0]  margin,
  output logic [7:0]  wlr,
  output logic [7:0]  wlp,
  output logic [7:0]  col_prog,
  output logic [10:0] csel,
  output logic [4:0]  code,
  output logic        round,
  output logic        cmp_en,
  output logic        eq,
  output logic        pd_a,
  output logic [1:0]  imode,
  output logic        valid,
  output logic        cal_err,
  output logic        prog_done,
  output logic        prog_ok,
  output logic [63:0] data
);

  localparam logic [4:0] CodeMidscale = 5'd16;
  localparam logic [4:0] TrialFirst   = 5'b10000;
  localparam logic [1:0] ModeNormal   = 2'b00;
  localparam logic [1:0] ModeHigh     = 2'b01;
  localparam logic [5:0] PulseCycles  = 6'd50;
  // extra cycles with cmp_en low before each strobe of a margin read
  localparam logic [5:0] MarginWait   = 6'd4;

  typedef enum logic [2:0] {
    SETTLE,
    CALIBRATE,
    ROW,
    READ,
    DONE,
    IDLE,
    PULSE,
    FINISH
  } phase_t;

  // calibration leg of each margin mode
  function automatic logic [10:0] calibration_leg(input logic [1:0] mode);
    case (mode)
      2'b01:   return 11'b010_0000_0000;
      2'b10:   return 11'b100_0000_0000;
      default: return 11'b001_0000_0000;
    endcase
  endfunction

  function automatic logic [10:0] column_select(input logic [2:0] column_index);
    return 11'd1 << column_index;
  endfunction

  function automatic logic [7:0] decode(input logic [2:0] index);
    return 8'd1 << index;
  endfunction

  logic [1:0] reset_pipe;
  logic       reset_n;
  logic       pd_sampled;
  logic [1:0] go_pipe;
  logic       go_last;
  logic [1:0] done_pipe;
  logic       go_low;
  logic       accept;
  logic       lines_armed;
  logic       arm_clear_n;
  logic [1:0] enable_pipe;
  logic       enable_sync;
  logic       pulse_cut;
  logic       stop;

  phase_t     phase;
  logic [5:0] count;
  logic [4:0] trial;
  logic       override;
  logic       program_mode;
  logic       verify;
  logic [2:0] row;
  logic [2:0] column;
  logic [7:0] wlp_state;
  logic [7:0] col_prog_state;

  phase_t      phase_next;
  logic [5:0]  count_next;
  logic [4:0]  trial_next;
  logic        override_next;
  logic        program_mode_next;
  logic        verify_next;
  logic [2:0]  row_next;
  logic [2:0]  column_next;
  logic [7:0]  wlr_next;
  logic [7:0]  wlp_next;
  logic [7:0]  col_prog_next;
  logic [10:0] csel_next;
  logic [4:0]  code_next;
  logic        round_next;
  logic        cmp_en_next;
  logic        eq_next;
  logic [1:0]  imode_next;
  logic        valid_next;
  logic        cal_err_next;
  logic        prog_done_next;
  logic        prog_ok_next;
  logic [63:0] data_next;

  logic       step_enable;
  logic       column_enable;
  logic       row_enable;
  logic       calibration_enable;
  logic       program_enable;
  logic [7:0] data_enable;

  logic       step_clock;
  logic       column_clock;
  logic       row_clock;
  logic       calibration_clock;
  logic       program_clock;
  logic       go_clock;
  logic [7:0] data_clock;

  logic [1:0] start_mode;
  logic [4:0] trial_code;
  logic       search_end;
  logic       trimmed;
  logic       margin_wait;
  logic       margin_hold;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // power-down, honoured once valid
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pd_sampled <= 1'b0;
      pd_a       <= 1'b0;
    end else begin
      pd_sampled <= pd;
      pd_a       <= pd_sampled & valid;
    end
  end

  // prog_go synchroniser and edge
  // It runs only in program mode, which is set on edge 2, so its flops are full again
  // long before the first wait. A request is prog_go low on one edge and high on the
  // next two, and the wait past a verify ends on two lows in a row, so a high or a low
  // shorter than a cycle is never seen. prog_done goes through two flops beside it, so
  // that a request is taken only when prog_go rose at the pin after prog_done did.
  // Without them a prog_go raised in the cycle before prog_done rises would start a pulse.
  etfuse64_clock_gate go_gate (.clk, .enable(program_mode), .gated_clock(go_clock));

  always_ff @(posedge go_clock or negedge reset_n) begin
    if (!reset_n) begin
      go_pipe   <= '0;
      go_last   <= 1'b0;
      done_pipe <= '0;
    end else begin
      go_pipe   <= {go_pipe[0], prog_go};
      go_last   <= go_pipe[1];
      done_pipe <= {done_pipe[0], prog_done};
    end
  end

  assign go_low = go_pipe == 2'b00;
  assign accept = phase == IDLE && go_pipe == 2'b11 && !go_last && done_pipe[1];

  // prog_en synchroniser
  // A low of the pin clears lines_armed at once, which holds wlp and col_prog off until
  // the pulse has ended, and the sequencer sees it through the two flops behind, so that
  // a low shorter than a cycle still ends the pulse and its return restarts nothing.
  // lines_armed is set again on any edge outside a pulse.
  assign arm_clear_n = reset_n & prog_en;

  always_ff @(posedge go_clock or negedge arm_clear_n) begin
    if (!arm_clear_n)         lines_armed <= 1'b0;
    else if (phase != PULSE) lines_armed <= 1'b1;
  end

  always_ff @(posedge go_clock or negedge reset_n) begin
    if (!reset_n) begin
      enable_pipe <= '0;
      pulse_cut   <= 1'b0;
    end else begin
      enable_pipe <= {enable_pipe[0], lines_armed};
      pulse_cut   <= (pulse_cut & !accept) | !enable_sync;
    end
  end

  assign enable_sync = enable_pipe[1];

  // a low from the accepting edge to the verify's read fails the fuse
  assign stop = pulse_cut | !enable_sync;

  // 11 is not a mode and reads as normal, and program mode calibrates on the normal leg
  assign start_mode = (prog_en || margin == 2'b11) ? ModeNormal : margin;

  assign trial_code = (code & ~(trial & {5{q}})) | (trial >> 1);
  assign search_end = phase == CALIBRATE && cmp_en && trial[0];
  assign trimmed    = search_end || (phase == SETTLE && count == 6'd7 && override);

  // A read step in a margin mode holds cmp_en low, with eq high, for MarginWait more
  // falling edges, counted in count, which the trim leaves at 0.
  assign margin_wait = (phase == ROW || phase == READ) && !cmp_en && imode != ModeNormal;
  assign margin_hold = margin_wait && count != MarginWait;

  // next state
  // Every output changes on a falling edge, so that the strobe at the rising edge
  // in the middle of a step's last cycle sees them settled for 150 ns or more, and q is
  // taken on the falling edge 50 ns after it.
  always_comb begin
    phase_next        = phase;
    count_next        = count;
    trial_next        = trial;
    override_next     = override;
    program_mode_next = program_mode;
    verify_next       = verify;
    row_next          = row;
    column_next       = column;
    wlr_next          = wlr;
    wlp_next          = wlp_state;
    col_prog_next     = col_prog_state;
    csel_next         = csel;
    code_next         = code;
    round_next        = round;
    cmp_en_next       = cmp_en;
    eq_next           = eq;
    imode_next        = imode;
    valid_next        = valid;
    cal_err_next      = cal_err;
    prog_done_next    = prog_done;
    prog_ok_next      = prog_ok;
    data_next         = data;

    // read steps: cmp_en and eq toggle on every edge but those of a margin read's wait
    if (phase == ROW || phase == READ) begin
      if (margin_hold) begin
        count_next = count + 6'd1;
      end else begin
        if (margin_wait) count_next = '0;
        cmp_en_next = ~cmp_en;
        eq_next     = cmp_en;
      end
    end

    case (phase)
      // The mode's leg and current are set on the first edge, so that the settle
      // strobe and the first trial see the path as every later trial does.
      SETTLE: begin
        count_next = count + 6'd1;
        if (count == 6'd0 && !verify) begin
          override_next     = trim_ovr;
          program_mode_next = prog_en;
          imode_next        = start_mode;
          csel_next         = calibration_leg(start_mode);
          if (trim_ovr) begin
            code_next  = trim_in;
            round_next = 1'b0;
          end
        end
        // one strobe whose decision is dropped
        if (count == 6'd6) begin
          cmp_en_next = 1'b1;
          eq_next     = 1'b0;
        end
        if (count == 6'd7) begin
          cmp_en_next = 1'b0;
          eq_next     = 1'b1;
          count_next  = '0;
          phase_next  = CALIBRATE;
        end
      end

      // one trial bit a step, kept when q is low
      CALIBRATE: begin
        cmp_en_next = ~cmp_en;
        eq_next     = cmp_en;
        if (cmp_en) begin
          code_next  = trial_code;
          trial_next = trial >> 1;
        end
      end

      // The first step of a row strobes once and drops the decision, while bl and
      // the cell's node follow wlr.
      ROW: if (cmp_en) phase_next = READ;

      READ: begin
        if (cmp_en) begin
          if (verify) begin
            prog_ok_next = q && !cal_err && !stop;
            phase_next   = FINISH;
            wlr_next     = '0;
            csel_next    = calibration_leg(ModeNormal);
            imode_next   = ModeNormal;
          end else begin
            data_next[{row, column}] = q;
            column_next = column + 3'd1;
            csel_next   = column_select(column + 3'd1);
            if (column == 3'd7) begin
              row_next = row + 3'd1;
              if (row == 3'd7) begin
                phase_next = DONE;
                wlr_next   = '0;
                csel_next  = calibration_leg(ModeNormal);
                imode_next = ModeNormal;
              end else begin
                phase_next = ROW;
                wlr_next   = decode(row + 3'd1);
              end
            end
          end
        end
      end

      DONE: valid_next = 1'b1;

      IDLE: begin
        if (accept) begin
          row_next       = addr[5:3];
          column_next    = addr[2:0];
          col_prog_next  = decode(addr[2:0]);
          prog_done_next = 1'b0;
          prog_ok_next   = 1'b0;
          count_next     = '0;
          phase_next     = PULSE;
        end
      end

      // col_prog leads wlp by a cycle and trails it by one, so that the column's
      // switch never turns on or off while its fuse carries the pulse.
      PULSE: begin
        count_next = count + 6'd1;
        if (count == 6'd0) wlp_next = decode(row);
        if (count == PulseCycles) wlp_next = '0;
        // a low of prog_en ends the pulse as at its normal end, wlp first
        if (stop && count <= PulseCycles) begin
          wlp_next   = '0;
          count_next = PulseCycles + 6'd1;
        end
        if (count == PulseCycles + 6'd1) begin
          col_prog_next = '0;
          count_next    = '0;
          verify_next   = 1'b1;
          phase_next    = SETTLE;
          imode_next    = ModeHigh;
          csel_next     = calibration_leg(ModeHigh);
          if (!override) begin
            code_next  = CodeMidscale;
            round_next = 1'b1;
            trial_next = TrialFirst;
          end
        end
      end

      // prog_done waits for prog_go to fall
      FINISH: begin
        if (go_low) begin
          prog_done_next = 1'b1;
          verify_next    = 1'b0;
          phase_next     = IDLE;
        end
      end
    endcase

    // end of the trim, calibrated or loaded
    if (trimmed) begin
      round_next = 1'b0;
      if (search_end) cal_err_next = trial_code == 5'd0 || trial_code == 5'd31;
      if (program_mode && !verify) begin
        phase_next     = IDLE;
        prog_done_next = 1'b1;
        prog_ok_next   = 1'b0;
      end else begin
        phase_next = ROW;
        wlr_next   = decode(row);
        csel_next  = column_select(column);
      end
    end
  end

  // clock enables
  // Each enable covers every edge on which a register of its group is written
  // above. It comes from flops of the falling edge and is latched while clk is high.
  assign step_enable        = !valid && !(phase == IDLE && !accept) && !(phase == FINISH && !go_low);
  assign column_enable      = (phase == READ && cmp_en) || (phase == SETTLE && count == 6'd0) || trimmed
                              || (phase == PULSE && count == PulseCycles + 6'd1) || accept;
  assign row_enable         = (phase == READ && cmp_en && (verify || column == 3'd7)) || trimmed || accept;
  assign calibration_enable = phase == SETTLE || (phase == CALIBRATE && cmp_en) || phase == PULSE
                              || (phase == FINISH && go_low) || accept || margin_wait
                              || (phase == READ && cmp_en && (verify || (column == 3'd7 && row == 3'd7)));
  assign program_enable     = phase == PULSE || (phase == FINISH && go_low) || accept
                              || (trimmed && program_mode && !verify)
                              || (phase == READ && cmp_en && verify);

  // data, one gate a row
  for (genvar r = 0; r < 8; r++) begin : data_row
    logic [7:0] bits;

    assign data_enable[r]  = phase == READ && cmp_en && !verify && row == r;
    assign data[8*r +: 8] = bits;

    etfuse64_clock_gate gate (.clk, .enable(data_enable[r]), .gated_clock(data_clock[r]));

    always_ff @(posedge data_clock[r] or negedge reset_n) begin
      if (!reset_n) bits <= '0;
      else          bits <= data_next[8*r +: 8];
    end
  end

  etfuse64_clock_gate step_gate (.clk, .enable(step_enable), .gated_clock(step_clock));
  etfuse64_clock_gate column_gate (.clk, .enable(column_enable), .gated_clock(column_clock));
  etfuse64_clock_gate row_gate (.clk, .enable(row_enable), .gated_clock(row_clock));
  etfuse64_clock_gate calibration_gate (.clk, .enable(calibration_enable), .gated_clock(calibration_clock));
  etfuse64_clock_gate program_gate (.clk, .enable(program_enable), .gated_clock(program_clock));

  // phase and strobe
  always_ff @(posedge step_clock or negedge reset_n) begin
    if (!reset_n) begin
      phase  <= SETTLE;
      cmp_en <= 1'b0;
      eq     <= 1'b1;
      valid  <= 1'b0;
    end else begin
      phase  <= phase_next;
      cmp_en <= cmp_en_next;
      eq     <= eq_next;
      valid  <= valid_next;
    end
  end

  // column and its switch
  always_ff @(posedge column_clock or negedge reset_n) begin
    if (!reset_n) begin
      column <= '0;
      csel   <= calibration_leg(ModeNormal);
    end else begin
      column <= column_next;
      csel   <= csel_next;
    end
  end

  // row and its read line
  always_ff @(posedge row_clock or negedge reset_n) begin
    if (!reset_n) begin
      row <= '0;
      wlr <= '0;
    end else begin
      row <= row_next;
      wlr <= wlr_next;
    end
  end

  // trim, mode and counter
  always_ff @(posedge calibration_clock or negedge reset_n) begin
    if (!reset_n) begin
      count        <= '0;
      trial        <= TrialFirst;
      override     <= 1'b0;
      program_mode <= 1'b0;
      verify       <= 1'b0;
      code         <= CodeMidscale;
      round        <= 1'b1;
      imode        <= ModeNormal;
      cal_err      <= 1'b0;
    end else begin
      count        <= count_next;
      trial        <= trial_next;
      override     <= override_next;
      program_mode <= program_mode_next;
      verify       <= verify_next;
      code         <= code_next;
      round        <= round_next;
      imode        <= imode_next;
      cal_err      <= cal_err_next;
    end
  end

  // program pulse and result
  always_ff @(posedge program_clock or negedge reset_n) begin
    if (!reset_n) begin
      wlp_state      <= '0;
      col_prog_state <= '0;
      prog_done      <= 1'b0;
      prog_ok        <= 1'b0;
    end else begin
      wlp_state      <= wlp_next;
      col_prog_state <= col_prog_next;
      prog_done      <= prog_done_next;
      prog_ok        <= prog_ok_next;
    end
  end

  // The program line flops power up in any state and are cleared only by a reset,
  // which may come late or never in the field. The prog_en pin, low outside test,
  // gates them at the outputs so that no fuse can be driven without it. After a low
  // of the pin in a pulse, lines_armed keeps them off while the pulse's flops end it.
  assign wlp      = wlp_state & {8{prog_en & lines_armed}};
  assign col_prog = col_prog_state & {8{prog_en & lines_armed}};

endmodule

// Clock for flops of clk's falling edge that passes only the edges with enable high.
// gated_clock rises at those edges and is low otherwise, so its flops use posedge.
// The flow gets the kit's latch gate on the inverted clock, the simulators a model of it.
module etfuse64_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clock
);

  logic clk_n;

  assign clk_n = ~clk;

`ifdef SYNTHESIS
  sg13g2_lgcp_1 latch (.CLK(clk_n), .GATE(enable), .GCLK(gated_clock));
`else
  logic enable_latched;

  always_latch begin
    if (!clk_n) enable_latched = enable;
  end

  assign gated_clock = clk_n & enable_latched;
`endif

endmodule
