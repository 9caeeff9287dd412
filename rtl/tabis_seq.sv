// Sequencer that releases the modulator from power-down and flags valid data.
module tabis_seq (
    input  logic clk,       // free-running clock, CLKB
    input  logic gclk,      // gated clock, GCLK
    input  logic pd,
    output logic bias_en,
    output logic run,
    output logic rst,
    output logic valid
);

  logic [1:0] release_sync;
  logic [2:0] count;

  assign bias_en = !pd;

  // RELEASE SYNCHRONISER
  always_ff @(posedge clk or posedge pd) begin
    if (pd) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign run = release_sync[1];

  // RESET AND VALID COUNT
  // The count holds at 7, so count[2] stays high once reset is over and valid follows one edge later.
  always_ff @(posedge gclk or posedge pd) begin
    if (pd) begin
      count <= 3'd0;
      valid <= 1'b0;
    end else begin
      if (count != 3'd7) count <= count + 3'd1;
      valid <= &count;
    end
  end

  assign rst = !count[2];

endmodule
