// Totals of the reset cases, and the summary lines that the reset test reads
`timescale 1ns / 1ps

package reset_totals;

  int  cases = 0;
  int  closed = 0;
  bit  checkers_ok = 1'b1;
  int  samples = 0;
  int  outputs_rtl = 0;
  int  outputs_gates = 0;
  int  registers_rtl = 0;
  int  registers_gates = 0;
  int  reset_checks = 0;
  int  reset_mismatches = 0;
  int  sequences = 0;
  int  result_checks = 0;
  int  result_mismatches = 0;

  function automatic void open_case();
    cases++;
  endfunction

  function automatic void close_case(input bit gates, input bit checker_ok, input int case_samples,
                                     input int unknowns, input int register_unknowns, input int case_reset_checks,
                                     input int case_reset_mismatches, input int completions,
                                     input int case_result_checks, input int case_result_mismatches);
    checkers_ok &= checker_ok;
    samples += case_samples;
    if (gates) begin
      outputs_gates += unknowns;
      registers_gates += register_unknowns;
    end else begin
      outputs_rtl += unknowns;
      registers_rtl += register_unknowns;
    end
    reset_checks += case_reset_checks;
    reset_mismatches += case_reset_mismatches;
    sequences += completions;
    result_checks += case_result_checks;
    result_mismatches += case_result_mismatches;
    closed++;
  endfunction

endpackage


module reset_summary;

  import reset_totals::*;

  // A wrong checker would make every figure meaningless, so leave them all out.
  initial begin
    #1 wait (closed == cases);
    #1;
    if (checkers_ok) begin
      $display("samples = %0d", samples);
      $display("unknown_outputs = %0d", outputs_rtl + outputs_gates);
      $display("unknown_outputs_rtl = %0d", outputs_rtl);
      $display("unknown_outputs_gates = %0d", outputs_gates);
      $display("unknown_registers = %0d", registers_rtl);
      $display("unknown_registers_gates = %0d", registers_gates);
      $display("reset_checks = %0d", reset_checks);
      $display("reset_mismatches = %0d", reset_mismatches);
      $display("sequences = %0d", sequences);
      $display("result_checks = %0d", result_checks);
      $display("result_mismatches = %0d", result_mismatches);
    end
    $finish;
  end

endmodule
