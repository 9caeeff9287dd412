// Self-checking testbench of the sequencer inside the modulator model, against a clock-count reference.
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 1.0e3 / 1.024;   // ns
  localparam real HALF = PERIOD / 2.0;
  localparam real SETTLE = 50.0;            // ns after an edge before outputs are compared
  localparam real VIN = 0.5;                // V, DC input
  localparam int  RESET_CLOCKS = 4;
  localparam int  VALID_CLOCKS = 8;
  localparam int  WINDOW = 64;              // clocks of DOUT counted after VALID

  real vin = VIN;
  logic clk = 0, pd;
  logic dout, valid;

  tabis_model dut (.vin(vin), .clk(clk), .pd(pd), .dout(dout), .valid(valid));

  int checks = 0, failures = 0;

  task automatic check(bit pass, string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic expect_bit(logic actual, bit expected, string name);
    check(actual === expected, $sformatf("%s is %b, expected %b", name, actual, expected));
  endtask

  // CLOCK
  // CLK stops low when running is cleared (after a whole period) and high while hold_high is set.
  bit running = 1, hold_high = 0;

  initial forever begin
    wait (running);
    clk = 1;
    #(HALF);
    wait (!hold_high);
    clk = 0;
    #(HALF);
  end

  // REFERENCE
  // rises counts CLK rises with PD low since the last release. The synchroniser raises RUN on the
  // second, the gate passes every later one to GCLK, and VALID follows VALID_CLOCKS GCLK rises.
  int rises = 0;
  int gclk_rises = 0, gclk_edges = 0;
  int valid_rises = 0, valid_falls_running = 0;

  function automatic int gated(int count);
    return count > 2 ? count - 2 : 0;
  endfunction

  always @(posedge pd) begin
    rises = 0;
    gclk_rises = 0;
  end

  always @(posedge clk)
    if (pd === 1'b0) rises++;

  always @(posedge dut.gclk) gclk_rises++;
  always @(dut.gclk) gclk_edges++;
  always @(posedge valid) valid_rises++;
  always @(negedge valid) if (pd === 1'b0) valid_falls_running++;

  // DOUT may rise only while VALID is high, once PD is known
  always @(posedge dout)
    if (pd !== 1'bx) check(valid === 1'b1, "DOUT rose while VALID was low");

  task automatic compare();
    int n;
    bit expect_rst, expect_valid;
    if (pd === 1'b1) begin
      expect_bit(dut.bias_en, 0, "bias_en in power-down");
      expect_bit(dut.run, 0, "run in power-down");
      expect_bit(dut.rst, 1, "rst in power-down");
      expect_bit(valid, 0, "VALID in power-down");
      check(gclk_rises == 0, $sformatf("%0d GCLK rises in power-down", gclk_rises));
      expect_rst = 1;
      expect_valid = 0;
    end else begin
      n = gated(rises);
      expect_rst = n < RESET_CLOCKS;
      expect_valid = n >= VALID_CLOCKS;
      expect_bit(dut.bias_en, 1, "bias_en");
      expect_bit(dut.run, rises >= 2, $sformatf("run after %0d CLK rises", rises));
      expect_bit(dut.rst, expect_rst, $sformatf("rst after %0d GCLK rises", n));
      expect_bit(valid, expect_valid, $sformatf("VALID after %0d GCLK rises", n));
      check(gclk_rises == n, $sformatf("%0d GCLK rises after %0d CLK rises, expected %0d", gclk_rises, rises, n));
      // The loop's first step after reset is a1 (vin + vref) from zero in an ideal loop.
      if (n == RESET_CLOCKS + 1)
        check(dut.v1 == 0.25 * (VIN + 1.0), $sformatf("v1 is %g V after the first step", dut.v1));
    end
    if (!expect_valid) expect_bit(dout, 0, "DOUT while VALID is low");
    if (expect_rst) begin
      check(dut.v1 == 0.0 && dut.v2 == 0.0, $sformatf("integrators at %g, %g V in reset", dut.v1, dut.v2));
      expect_bit(dut.y_positive, 0, "decision in reset");
    end
  endtask

  always @(clk) begin
    #(SETTLE);
    compare();
  end

  // STIMULUS
  task automatic wait_rises(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic stopped(real length, string what);
    int edges;
    edges = gclk_edges;
    repeat (10) begin
      #(length / 10.0);
      compare();
    end
    check(gclk_edges == edges, $sformatf("%0d GCLK edges while CLK was stopped %s", gclk_edges - edges, what));
  endtask

  int ones;

  initial begin
    // Power-up with every flop unknown, then power-down with CLK running
    #1 pd = 1;
    wait_rises(12);

    // Release in a low phase and power down again in the middle of the count
    @(negedge clk) #(HALF / 3.0) pd = 0;
    wait_rises(2 + 5);
    check(valid_rises == 0, "VALID rose before the count was done");
    #(HALF / 2.0) pd = 1;
    #(SETTLE / 2.0);
    compare();
    wait_rises(3);

    // Release in a high phase, count restarts
    @(posedge clk) #(HALF / 2.0) pd = 0;
    wait_rises(2 + 3);

    // CLK stopped low in the middle of the count, then high, then restarted
    running = 0;
    @(negedge clk) #(SETTLE);
    stopped(30.0e3, "low");
    running = 1;
    wait_rises(3);
    hold_high = 1;
    #(SETTLE);
    stopped(20.0e3, "high");
    hold_high = 0;

    // VALID once, then DOUT over a window
    repeat (2 * VALID_CLOCKS) if (valid !== 1'b1) @(posedge clk) #(SETTLE);
    check(valid === 1'b1 && rises == 2 + VALID_CLOCKS, $sformatf("VALID is %b after %0d CLK rises", valid, rises));
    ones = 0;
    repeat (WINDOW) begin
      @(posedge clk) #(SETTLE);
      ones += (dout === 1'b1);
    end
    // The mean of y is vin / vref, so three quarters of the decisions are ones. The integrator
    // states bound the error over a window to a few decisions.
    check(ones >= WINDOW * 3 / 4 - 3 && ones <= WINDOW * 3 / 4 + 3,
          $sformatf("%0d ones in %0d clocks of DOUT at %g V", ones, WINDOW, VIN));
    check(valid_rises == 1, $sformatf("VALID rose %0d times", valid_rises));
    check(valid_falls_running == 0, $sformatf("VALID fell %0d times with PD low", valid_falls_running));

    // Power-down after VALID
    @(negedge clk) #(HALF / 2.0) pd = 1;
    #(SETTLE / 2.0);
    compare();
    wait_rises(4);

    finish();
  end

  task automatic finish();
    $display("logic.checks = %0d", checks);
    $display("logic.failures = %0d", failures);
    $finish;
  endtask

  // A stuck sequence counts as a failure instead of running on
  initial begin
    #(400 * PERIOD);
    check(0, "the sequence did not finish within 400 clocks");
    finish();
  end

endmodule
