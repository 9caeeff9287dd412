// Prints the counts named on the command line, for the testbench runner's tests.
module figures;
  int checks, failures;
  initial begin
    if ($test$plusargs("fatal")) $fatal(1, "stopped on request");
    void'($value$plusargs("checks=%d", checks));
    void'($value$plusargs("failures=%d", failures));
    $display("logic.checks = %0d", checks);
    $display("logic.failures = %0d", failures);
    $finish;
  end
endmodule
