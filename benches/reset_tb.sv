// Reset test of the sequencer from power-up, with the kit's clock gate between CLKB and GCLK.
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 1.0e3 / 1.024;   // ns
  localparam real HALF = PERIOD / 2.0;
  localparam real SETTLE = 50.0;            // ns after an edge before outputs are sampled
  localparam int  CLOCKS = 24;              // clocks checked after each release

  // Power-up: every flop and the gate's latch unknown, PD unknown and CLKB held low
  logic clkb = 0, pd;
  wire  gclk, bias_en, run, rst, valid;

  tabis_seq sequencer (
      .clk(clkb), .gclk(gclk), .pd(pd),
      .bias_en(bias_en), .run(run), .rst(rst), .valid(valid)
  );

  sky130_fd_sc_hd__dlclkp_1 gate (.GCLK(gclk), .GATE(run), .CLK(clkb));

  string names [0:3] = '{"bias_en", "run", "rst", "valid"};
  int checks = 0;
  bit unknown [0:3] = '{0, 0, 0, 0};
  int unknown_outputs = 0;

  task automatic sample();
    logic outputs [0:3];
    outputs = '{bias_en, run, rst, valid};
    for (int i = 0; i < 4; i++) begin
      checks++;
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1;
        unknown_outputs++;
        $display("UNKNOWN at %0.1f ns: %s is %b", $realtime, names[i], outputs[i]);
      end
    end
  endtask

  task automatic clocks(int count);
    repeat (count) begin
      clkb = 1;
      #(SETTLE) sample();
      #(HALF - SETTLE) clkb = 0;
      #(SETTLE) sample();
      #(HALF - SETTLE);
    end
  endtask

  initial begin
    // PD asserted before CLKB starts: the reset alone must set every output
    #(PERIOD) pd = 1;
    #(SETTLE) sample();
    #(PERIOD) sample();
    clocks(4);

    // Release, power-down after VALID, release, power-down in the middle of the count, release.
    // Each PD edge falls a third of a phase away from the CLKB edges.
    #(HALF / 3.0) pd = 0;
    clocks(CLOCKS);
    #(HALF / 3.0) pd = 1;
    #(SETTLE) sample();
    clocks(3);
    #(HALF / 3.0) pd = 0;
    clocks(5);
    #(HALF / 3.0) pd = 1;
    #(SETTLE) sample();
    clocks(3);
    #(HALF / 3.0) pd = 0;
    clocks(CLOCKS);

    $display("reset.checks = %0d", checks);
    $display("reset.unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
