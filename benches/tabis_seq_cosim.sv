// Sequencer RTL with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps
module tabis_seq_cosim (
    input  logic [2:0] pins_in,   // clk, gclk, pd
    output logic [2:0] pins_out   // run, rst, valid
);

  logic bias_en;

  tabis_seq sequencer (
      .clk    (pins_in[2]),
      .gclk   (pins_in[1]),
      .pd     (pins_in[0]),
      .bias_en(bias_en),
      .run    (pins_out[2]),
      .rst    (pins_out[1]),
      .valid  (pins_out[0])
  );

endmodule
