// Clock, strobe gate and comparator helpers of the controller testbenches

// 10 MHz clock
logic clk = 1'b0;

always #50 clk = ~clk;

// The external clock gate latches cmp_en while clk is low, so the strobe is one
// full clock pulse at the rising edge in the middle of each step.
logic gate;
wire  strobe = clk & gate;

always @(clk or cmp_en) if (!clk) gate = cmp_en;

// fuse current against 20 uA: imode[0] halves it and imode[1] doubles it
function automatic real current_scale(input logic [1:0] mode);
  case (mode)
    2'b00:   return 1.0;
    2'b01:   return 0.5;
    2'b10:   return 2.0;
    default: return 0.0;
  endcase
endfunction

// DAC offset of a code and the rounding unit
function automatic real trim_mv(input logic [4:0] code_value, input logic round_value, input real step);
  integer trim;
  trim = code_value;
  return (trim - 16) * step - (round_value ? step / 2.0 : 0.0);
endfunction

// Final code of a search with the rounding unit, the code whose read residue
// offset + (code - 16) s is nearest zero
function automatic int nearest_code(input real residue, input real step);
  int code_value;
  code_value = 16 - $rtoi($floor(residue / step + 0.5));
  if (code_value < 0) code_value = 0;
  if (code_value > 31) code_value = 31;
  return code_value;
endfunction
