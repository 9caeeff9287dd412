// Deliberately malformed source, for the testbench runner's tests.
module broken;
  initial $display("x")
endmodule
