// Check counter of a self-checking testbench, with the summary that its script reads

int checks = 0;
int failures = 0;

task automatic check(input string name, input bit ok);
  checks++;
  if (!ok) begin
    failures++;
    $display("FAILED %s", name);
  end
endtask

task automatic report_checks();
  $display("checks = %0d", checks);
  $display("failures = %0d", failures);
endtask
