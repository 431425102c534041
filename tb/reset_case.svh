// Flop registry, unknown sampling and reset checks of a reset case. The including
// module gives Name, MaxBits, Outputs, output_name, sample_outputs, outputs_at_reset
// and output_values, and assigns state from its design under test.

// Every flop bit is packed into state. A register is a named field of it,
// registered lowest bit first (last in the concatenation) with its value
// right after reset.
wire   [MaxBits-1:0] state;
logic  [MaxBits-1:0] state_reset = '0;
string               register_name [MaxBits];
int                  register_lsb [MaxBits];
int                  register_width [MaxBits];
bit                  register_open [MaxBits];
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

// a latch open in reset, whose value there is its input's
task automatic register_latch(input string name);
  register_open[registers] = 1'b1;
  register(name, 1, 0);
endtask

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
int  samples = 0;
int  unknowns = 0;
int  register_unknowns = 0;
int  reset_checks = 0;
int  reset_mismatches = 0;
int  completions = 0;
int  result_checks = 0;
int  result_mismatches = 0;
bit  armed = 1'b0;
bit  finished = 1'b0;
bit  sampled = 1'b0;
bit  [Outputs-1:0] reported = '0;
bit  [MaxBits-1:0] register_reported = '0;

task automatic sample();
  logic [Outputs-1:0] unknown_output;
  bit                 unknown_register;
  bit                 unknown_field;
  check_checker();
  sample_outputs(unknown_output);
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
  wrong_outputs = !outputs_at_reset();
  if (wrong_outputs) $display("reset value wrong: %s outputs %s, %s", Name, output_values(), when);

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

// 1 ns after every clock edge and halfway to the next, from the first reset on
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
  sampled = 1'b1;
end

// totals for the summary
import reset_totals::open_case;
import reset_totals::close_case;

initial begin
  open_case();
  wait (sampled);
  close_case(Gates, checker_ok, samples, unknowns, register_unknowns, reset_checks, reset_mismatches, completions,
             result_checks, result_mismatches);
end
