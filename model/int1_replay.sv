// Replays int1 steps through the model's own int1_step function.
`timescale 1ns / 1ps

module int1_replay;

  real vin = 0.0;
  logic clk = 0, pd = 1;
  logic dout, valid;

  tabis_model dut (.vin(vin), .clk(clk), .pd(pd), .dout(dout), .valid(valid));

  string pairs, out;
  int source, sink, code, row;
  real v_start, step, decision;

  initial begin
    if (!$value$plusargs("pairs=%s", pairs)) $fatal(1, "int1_replay: no +pairs=PATH");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "int1_replay: no +out=PATH");

    // the model reads its parameters at time 0
    #1;
    source = $fopen(pairs, "r");
    if (source == 0) $fatal(1, "int1_replay: cannot open '%s'", pairs);
    sink = $fopen(out, "w");
    if (sink == 0) $fatal(1, "int1_replay: cannot write '%s'", out);

    row = 0;
    while (!$feof(source)) begin
      code = $fscanf(source, "%f %f %f\n", v_start, step, decision);
      if (code == -1) break;
      row++;
      if (code != 3) $fatal(1, "int1_replay: %s row %0d is not 'v_start step decision'", pairs, row);
      $fdisplay(sink, "%.12e", dut.int1_step(v_start, step, decision));
    end
    $fclose(source);
    $fdisplay(sink, "pairs %0d", row);
    $fdisplay(sink, "int1_unconverged %0d", dut.int1_unconverged);
    $fclose(sink);
    $finish;
  end

endmodule
