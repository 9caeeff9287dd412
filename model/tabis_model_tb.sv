// Tone or DC stimulus for the modulator model, recording decisions after VALID.
`timescale 1ns / 1ps

module tabis_model_tb;

  real vin = 0.0;
  logic clk = 0, pd = 1;
  logic dout, valid;

  tabis_model dut (.vin(vin), .clk(clk), .pd(pd), .dout(dout), .valid(valid));

  real amplitude = 0.0, frequency = 0.0, offset = 0.0;
  int clocks = 0, settle = 0, draws = 0;
  string out, state;
  real half_period;
  int fd, state_fd, index;

  // NOISE SOURCE RECORD
  // One Gaussian draw and one OTA1 flicker sample a line, for the model's unit tests
  task automatic write_draws();
    for (int i = 0; i < draws; i++) begin
      dut.flicker_step();
      $fdisplay(fd, "%.9e %.9e", dut.gauss(), dut.flicker1);
    end
  endtask

  initial begin
    void'($value$plusargs("draws=%d", draws));
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tabis_model_tb: no +out=PATH");
    if (!$value$plusargs("state=%s", state) && draws == 0) $fatal(1, "tabis_model_tb: no +state=PATH");
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("settle=%d", settle));
    if (!$value$plusargs("clocks=%d", clocks) && draws == 0) $fatal(1, "tabis_model_tb: no +clocks=N");
    if (clocks < 0 || settle < 0 || draws < 0) $fatal(1, "tabis_model_tb: negative count");

    // the model reads its parameters at time 0
    #1;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tabis_model_tb: cannot write '%s'", out);
    if (draws > 0) begin
      write_draws();
      $fclose(fd);
      $finish;
    end
    state_fd = $fopen(state, "w");
    if (state_fd == 0) $fatal(1, "tabis_model_tb: cannot write '%s'", state);
    half_period = 0.5e9 / dut.fs;

    // PD is released in the second CLK high phase
    fork
      forever begin
        #(half_period) clk = 1;
        #(half_period) clk = 0;
      end
      #(3.5 * half_period) pd = 0;
    join_none
  end

  // STIMULUS AND RECORD
  // CLK fall n of the run (n from 0) samples offset + amplitude sin(2 pi frequency n / fs);
  // clock 0 of the record is the first fall once VALID is high.
  localparam int START_LIMIT = 64;    // CLK falls allowed before clock 0
  int falls = 0, first = -1;

  always @(posedge clk)
    vin = offset + amplitude * $sin(6.283185307179586 * frequency * falls / dut.fs);

  always @(negedge clk) begin
    if (valid && first < 0) begin
      first = falls;
      $fdisplay(state_fd, "first_fall %0d", first);
    end
    index = falls - first;
    if (first >= 0) begin
      if (index == settle) $fdisplay(state_fd, "v1_start %.12e", dut.v1);
      if (index >= settle && index < settle + clocks) $fdisplay(fd, "%0d", dout);
      if (index == settle + clocks) begin
        $fdisplay(state_fd, "v1_end %.12e", dut.v1);
        $fdisplay(state_fd, "int1_unconverged %0d", dut.int1_unconverged);
        $fclose(fd);
        $fclose(state_fd);
        $finish;
      end
    end
    falls++;
    if (falls > settle + clocks + START_LIMIT)
      $fatal(1, "tabis_model_tb: VALID high at fall %0d, the record not done after %0d falls", first, falls);
  end

endmodule
