// Sequencer of etfuse64's read and program paths. In a read it lets the analog path
// settle, trims the comparator against the margin mode's own calibration leg at that
// mode's current, then reads the 64 fuses row by row with the code held and raises
// valid. In program mode it calibrates and waits, and each prog_go edge gives one
// 50-cycle pulse on the fuse at addr, followed by a calibration and a read of that
// fuse at the high threshold whose decision is prog_ok.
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
  logic       go_edge;

  phase_t     phase;
  logic [5:0] count;
  logic [4:0] trial;
  logic       override;
  logic       program_mode;
  logic       verify;
  logic [2:0] row;
  logic [2:0] column;

  logic [1:0] start_mode;
  logic [4:0] trial_code;
  logic       search_end;
  logic       trimmed;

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
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      go_pipe <= '0;
      go_last <= 1'b0;
    end else begin
      go_pipe <= {go_pipe[0], prog_go};
      go_last <= go_pipe[1];
    end
  end

  assign go_edge = go_pipe[1] & ~go_last;

  // 11 is not a mode and reads as normal, and program mode calibrates on the normal leg
  assign start_mode = (prog_en || margin == 2'b11) ? ModeNormal : margin;

  assign trial_code = (code & ~(trial & {5{q}})) | (trial >> 1);
  assign search_end = phase == CALIBRATE && cmp_en && trial[0];
  assign trimmed    = search_end || (phase == SETTLE && count == 6'd7 && override);

  // sequencer
  // Every output changes on a falling edge, so that the strobe at the rising edge
  // in the middle of a step's second cycle sees them settled for 150 ns, and q is
  // taken on the falling edge 50 ns after it.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase        <= SETTLE;
      count        <= '0;
      trial        <= TrialFirst;
      override     <= 1'b0;
      program_mode <= 1'b0;
      verify       <= 1'b0;
      row          <= '0;
      column       <= '0;
      wlr          <= '0;
      wlp          <= '0;
      col_prog     <= '0;
      csel         <= calibration_leg(ModeNormal);
      code         <= CodeMidscale;
      round        <= 1'b1;
      cmp_en       <= 1'b0;
      eq           <= 1'b1;
      imode        <= ModeNormal;
      valid        <= 1'b0;
      cal_err      <= 1'b0;
      prog_done    <= 1'b0;
      prog_ok      <= 1'b0;
      data         <= '0;
    end else begin
      case (phase)
        // The mode's leg and current are set on the first edge, so that the settle
        // strobe and the first trial see the path as every later trial does.
        SETTLE: begin
          count <= count + 6'd1;
          if (count == 6'd0 && !verify) begin
            override     <= trim_ovr;
            program_mode <= prog_en;
            imode        <= start_mode;
            csel         <= calibration_leg(start_mode);
            if (trim_ovr) begin
              code  <= trim_in;
              round <= 1'b0;
            end
          end
          // one strobe whose decision is dropped
          if (count == 6'd6) begin
            cmp_en <= 1'b1;
            eq     <= 1'b0;
          end
          if (count == 6'd7) begin
            cmp_en <= 1'b0;
            eq     <= 1'b1;
            count  <= '0;
            phase  <= CALIBRATE;
          end
        end

        // one trial bit a step, kept when q is low
        CALIBRATE: begin
          cmp_en <= ~cmp_en;
          eq     <= cmp_en;
          if (cmp_en) begin
            code  <= trial_code;
            trial <= trial >> 1;
          end
        end

        // The first step of a row strobes once and drops the decision, while bl and
        // the cell's node follow wlr.
        ROW: begin
          cmp_en <= ~cmp_en;
          eq     <= cmp_en;
          if (cmp_en) phase <= READ;
        end

        READ: begin
          cmp_en <= ~cmp_en;
          eq     <= cmp_en;
          if (cmp_en) begin
            if (verify) begin
              prog_ok <= q;
              phase   <= FINISH;
              wlr     <= '0;
              csel    <= calibration_leg(ModeNormal);
              imode   <= ModeNormal;
            end else begin
              data[{row, column}] <= q;
              column <= column + 3'd1;
              csel   <= column_select(column + 3'd1);
              if (column == 3'd7) begin
                row <= row + 3'd1;
                if (row == 3'd7) begin
                  phase <= DONE;
                  wlr   <= '0;
                  csel  <= calibration_leg(ModeNormal);
                  imode <= ModeNormal;
                end else begin
                  phase <= ROW;
                  wlr   <= decode(row + 3'd1);
                end
              end
            end
          end
        end

        DONE: valid <= 1'b1;

        IDLE: begin
          if (go_edge) begin
            row       <= addr[5:3];
            column    <= addr[2:0];
            col_prog  <= decode(addr[2:0]);
            prog_done <= 1'b0;
            prog_ok   <= 1'b0;
            count     <= '0;
            phase     <= PULSE;
          end
        end

        // col_prog leads wlp by a cycle and trails it by one, so that the column's
        // switch never turns on or off while its fuse carries the pulse.
        PULSE: begin
          count <= count + 6'd1;
          if (count == 6'd0) wlp <= decode(row);
          if (count == PulseCycles) wlp <= '0;
          if (count == PulseCycles + 6'd1) begin
            col_prog <= '0;
            count    <= '0;
            verify   <= 1'b1;
            phase    <= SETTLE;
            imode    <= ModeHigh;
            csel     <= calibration_leg(ModeHigh);
            if (!override) begin
              code  <= CodeMidscale;
              round <= 1'b1;
              trial <= TrialFirst;
            end
          end
        end

        FINISH: begin
          prog_done <= 1'b1;
          verify    <= 1'b0;
          phase     <= IDLE;
        end
      endcase

      // end of the trim, calibrated or loaded
      if (trimmed) begin
        round <= 1'b0;
        if (search_end) cal_err <= trial_code == 5'd0 || trial_code == 5'd31;
        if (program_mode && !verify) begin
          phase <= IDLE;
        end else begin
          phase <= ROW;
          wlr   <= decode(row);
          csel  <= column_select(column);
        end
      end
    end
  end

endmodule
