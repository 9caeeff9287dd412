// Sequencer whose count and VALID flops have no reset, a known failure for the reset test.
module tabis_seq (
    input  logic clk,
    input  logic gclk,
    input  logic pd,
    output logic bias_en,
    output logic run,
    output logic rst,
    output logic valid
);

  logic [1:0] release_sync;
  logic [2:0] count;

  assign bias_en = !pd;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign run = release_sync[1];

  always_ff @(posedge gclk) begin
    if (count != 3'd7) count <= count + 3'd1;
    valid <= &count;
  end

  assign rst = !count[2];

endmodule
