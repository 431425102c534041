// Power-up sequencer of the etfuse read path. After reset it lets the analog
// path settle, then runs a successive-approximation search on the trim DAC with
// the calibration resistor selected, and finally reads the eight fuses with the
// code held and raises valid. Every step takes two cycles from one falling edge
// to the next but one: sel and code change on the first, cmp_en is high for the
// second half so that the external clock gate gives one strobe at the rising
// edge in its middle, and q is used on the falling edge that ends the step.
// Valid rises one cycle after the last read, so data and cal_err are settled
// when a consumer latches them on its rising edge. A margin mode sampled after
// reset moves the fuse current during the reads only, through imode.
//
// The controller has two supply domains. The sequencer sits on a virtual supply
// behind a header that opens in power-down, and everything in etfuse_ctrl itself
// is on the always-on supply: the reset and pd synchronisers, the held flop that
// retains valid, a latch for each bit of data, code and cal_err, and clamps that
// give the done phase's values on the analog outputs once held is set. The
// sequencer can then lose its supply and come back without changing an output.
module etfuse_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q,
  input  logic       pd,
  input  logic       trim_ovr,
  input  logic [4:0] trim_in,
  input  logic [1:0] margin,
  output logic [8:0] sel,
  output logic [4:0] code,
  output logic       round,
  output logic       cmp_en,
  output logic       eq,
  output logic       pd_a,
  output logic [1:0] imode,
  output logic       valid,
  output logic       cal_err,
  output logic [7:0] data
);

  logic [1:0] reset_pipe;
  logic       reset_n;
  logic       sequencer_reset_n;
  logic       pd_sampled;
  logic       held;
  logic       held_n;
  (* keep *) logic sleep;

  logic [8:0] seq_sel;
  logic [4:0] seq_code;
  logic       seq_round;
  logic       seq_cmp_en;
  logic       seq_eq;
  logic [1:0] seq_imode;
  logic       seq_valid;
  logic       seq_cal_err;
  logic [7:0] seq_data;

  logic [13:0] result_n;
  logic [13:0] result_in;
  logic [4:0] code_in;
  logic       valid_in;
  logic       cal_err_in;
  logic [7:0] data_in;

  logic [4:0] code_kept;
  logic       cal_err_kept;
  logic [7:0] data_kept;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // gated domain
  // The sequencer is reset while its supply is off, not from held, so that its results
  // stay put until the latches have closed. It comes back from power-down in no known
  // state and is reset again only by rst_n, which changes no output while held is high.
  assign held_n = ~held;
  assign sequencer_reset_n = reset_n & ~sleep;

  etfuse_ctrl_sequencer sequencer (
    .clk      (clk),
    .reset_n  (sequencer_reset_n),
    .q        (q),
    .trim_ovr (trim_ovr),
    .trim_in  (trim_in),
    .margin   (margin),
    .sel      (seq_sel),
    .code     (seq_code),
    .round    (seq_round),
    .cmp_en   (seq_cmp_en),
    .eq       (seq_eq),
    .imode    (seq_imode),
    .valid    (seq_valid),
    .cal_err  (seq_cal_err),
    .data     (seq_data)
  );

  // isolation, at the values of the done phase
  for (genvar i = 0; i < 8; i++) begin : sel_clamp
    etfuse_ctrl_clamp_low clamp (.a(seq_sel[i]), .held_n(held_n), .y(sel[i]));
  end
  etfuse_ctrl_clamp_high sel8_clamp (.a(seq_sel[8]), .held(held), .y(sel[8]));
  etfuse_ctrl_clamp_low round_clamp (.a(seq_round), .held_n(held_n), .y(round));
  etfuse_ctrl_clamp_low cmp_en_clamp (.a(seq_cmp_en), .held_n(held_n), .y(cmp_en));
  etfuse_ctrl_clamp_high eq_clamp (.a(seq_eq), .held(held), .y(eq));
  for (genvar i = 0; i < 2; i++) begin : imode_clamp
    etfuse_ctrl_clamp_low clamp (.a(seq_imode[i]), .held_n(held_n), .y(imode[i]));
  end

  // The results are inverted on the gated supply and clamped by NAND gates, whose two
  // off NMOS in series leak far less in power-down than an AND gate. valid needs no
  // clamp, since every gate it enters is blocked by held.
  etfuse_ctrl_invert #(.Width(14)) result_invert (
    .a({seq_cal_err, seq_code, seq_data}),
    .y(result_n)
  );
  for (genvar i = 0; i < 14; i++) begin : result_clamp
    etfuse_ctrl_clamp_nand clamp (.a_n(result_n[i]), .held_n(held_n), .y(result_in[i]));
  end
  assign {cal_err_in, code_in, data_in} = result_in;
  assign valid_in = seq_valid;

  // retention
  // One latch a result bit, transparent until held rises on the falling edge after
  // valid, so the outputs follow the sequencer without a cycle of delay. held is the
  // retained valid.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) held <= 1'b0;
    else          held <= held | valid_in;
  end

  always_latch begin
    if (!held) begin
      code_kept    = code_in;
      cal_err_kept = cal_err_in;
      data_kept    = data_in;
    end
  end

  assign valid   = held | valid_in;
  assign code    = code_kept;
  assign cal_err = cal_err_kept;
  assign data    = data_kept;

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

  // Header gate of the sequencer's supply. pd_a can rise half a cycle before held,
  // so the header also waits for it.
  assign sleep = pd_a & held;

endmodule


// A sequencer output that reads 0 while held. The held input blocks the NMOS
// stack and pulls the output low, so an unpowered sequencer draws no current here.
module etfuse_ctrl_clamp_low (
  input  logic a,
  input  logic held_n,
  output logic y
);
  assign y = a & held_n;
endmodule


// A sequencer output that reads 1 while held, in the same way
module etfuse_ctrl_clamp_high (
  input  logic a,
  input  logic held,
  output logic y
);
  assign y = a | held;
endmodule


// An inverted sequencer output that reads 1 while held
module etfuse_ctrl_clamp_nand (
  input  logic a_n,
  input  logic held_n,
  output logic y
);
  assign y = ~(a_n & held_n);
endmodule


// Inverters on the gated supply
module etfuse_ctrl_invert #(
  parameter int Width = 1
) (
  input  logic [Width-1:0] a,
  output logic [Width-1:0] y
);
  assign y = ~a;
endmodule


// Sequencer, on the gated supply
module etfuse_ctrl_sequencer (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       q,
  input  logic       trim_ovr,
  input  logic [4:0] trim_in,
  input  logic [1:0] margin,
  output logic [8:0] sel,
  output logic [4:0] code,
  output logic       round,
  output logic       cmp_en,
  output logic       eq,
  output logic [1:0] imode,
  output logic       valid,
  output logic       cal_err,
  output logic [7:0] data
);

  localparam logic [8:0] SelectResistor = 9'h100;
  localparam logic [8:0] SelectFirst    = 9'h001;
  localparam logic [4:0] CodeMidscale   = 5'd16;

  typedef enum logic [1:0] {
    SETTLE,
    CALIBRATE,
    READ,
    DONE
  } phase_t;

  phase_t     phase;
  logic [2:0] count;
  logic [4:0] trial;
  logic       override;
  logic [1:0] mode;

  // sequencer
  // q settles a few ns after the strobe and holds until the next one, so the
  // falling edge 50 ns after the strobe samples it half a cycle away from both.
  // Sel and code change on that same edge, which gives the fuse node 100 ns to
  // settle before eq opens the equaliser and 150 ns before the strobe. eq is the
  // inverse of cmp_en from its own flop; a gate of clk and cmp_en would glitch.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase    <= SETTLE;
      count    <= '0;
      trial    <= 5'b10000;
      override <= 1'b0;
      mode     <= '0;
      imode    <= '0;
      sel      <= SelectResistor;
      code     <= CodeMidscale;
      round    <= 1'b1;
      cmp_en   <= 1'b0;
      eq       <= 1'b1;
      valid    <= 1'b0;
      cal_err  <= 1'b0;
      data     <= '0;
    end else begin
      case (phase)
        SETTLE: begin
          count <= count + 3'd1;
          if (count == 3'd0) begin
            override <= trim_ovr;
            // 11 is not a mode and reads as normal
            mode     <= (margin == 2'b11) ? 2'b00 : margin;
            if (trim_ovr) begin
              code  <= trim_in;
              round <= 1'b0;
            end
          end
          // The last settle step strobes once and drops the decision, so that the first
          // trial follows a decision 200 ns before it, as every later trial and read does.
          // Without it the first trial, the only decision after a long reset, decided
          // 0.4 mV or more away from the reads at slow_cold and ended one code off.
          if (count == 3'd6) begin
            cmp_en <= 1'b1;
            eq     <= 1'b0;
          end
          if (count == 3'd7) begin
            cmp_en <= 1'b0;
            eq     <= 1'b1;
            if (override) begin
              phase <= READ;
              sel   <= SelectFirst;
              imode <= mode;
            end else begin
              phase <= CALIBRATE;
            end
          end
        end

        // one trial bit a step, kept when q is low
        CALIBRATE: begin
          cmp_en <= ~cmp_en;
          eq     <= cmp_en;
          if (cmp_en) begin
            code  <= (code & ~(trial & {5{q}})) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
              phase <= READ;
              sel   <= SelectFirst;
              imode <= mode;
              round <= 1'b0;
            end
          end
        end

        // one fuse a step, sel walks up to the calibration resistor
        READ: begin
          cmp_en <= ~cmp_en;
          eq     <= cmp_en;
          if (cmp_en) begin
            data <= data | (sel[7:0] & {8{q}});
            sel  <= sel << 1;
            if (sel[7]) begin
              phase   <= DONE;
              imode   <= 2'b00;
              cmp_en  <= 1'b0;
              eq      <= 1'b1;
              cal_err <= !override && (code == 5'd0 || code == 5'd31);
            end
          end
        end

        DONE: valid <= 1'b1;
      endcase
    end
  end

endmodule
