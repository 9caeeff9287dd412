// Real-number model of the TABIS modulator loop around the sequencer RTL.
`timescale 1ns / 1ps

module tabis_model (
    input  real  vin,    // differential input, V
    input  logic clk,
    input  logic pd,
    output logic dout,
    output logic valid
);

  // PARAMETERS
  localparam int COUNT = 36;
  string names [0:COUNT-1] = '{
      "a1", "a2", "b2", "vref",
      "g0", "g1", "g2", "g3", "g4", "g5", "g6", "g7", "g8", "g9",
      "c1", "c2", "c3", "c4", "k",
      "d10", "d11", "d12", "d30", "d31", "d32",
      "int2_leak", "int2_gain", "comp_offset", "comp_hysteresis",
      "ktc1_var", "ktc2_var", "ota1_thermal_var", "ota1_flicker", "ota2_thermal_var", "ota2_flicker",
      "fs"};

  real value [0:COUNT-1];
  bit  given [0:COUNT-1];

  real a1, a2, b2, vref;
  real g [0:9];
  real c1, c2, c3, c4, k;
  real d10, d11, d12, d30, d31, d32;
  real int2_leak, int2_gain, comp_offset, comp_hysteresis;
  real ktc1_var, ktc2_var, ota1_thermal_var, ota1_flicker, ota2_thermal_var, ota2_flicker;
  real fs;

  function automatic int name_index(string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real param(string name);
    return value[name_index(name)];
  endfunction

  task automatic read_params(string path);
    string line, name, extra;
    real number;
    int fd, code, cut, index, row;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tabis_model: cannot open parameter file '%s'", path);
    row = 0;
    while ($fgets(line, fd) > 0) begin
      row++;
      cut = line.len();
      for (int i = line.len() - 1; i >= 0; i--)
        if (line[i] == "#") cut = i;
      line = line.substr(0, cut - 1);
      code = $sscanf(line, "%s %f %s", name, number, extra);
      if (code <= 0) continue;
      if (code != 2) $fatal(1, "tabis_model: %s line %0d is not 'name value'", path, row);
      // A NaN or an infinity differs from itself after subtraction
      if (number - number != 0.0) $fatal(1, "tabis_model: %s line %0d has no finite value", path, row);
      index = name_index(name);
      if (index < 0) $fatal(1, "tabis_model: %s line %0d names unknown parameter '%s'", path, row, name);
      if (given[index]) $fatal(1, "tabis_model: %s line %0d repeats '%s'", path, row, name);
      value[index] = number;
      given[index] = 1;
    end
    $fclose(fd);
    for (int i = 0; i < COUNT; i++)
      if (!given[i]) $fatal(1, "tabis_model: %s has no value for '%s'", path, names[i]);
  endtask

  // NOISE SOURCES
  int seed = 1;
  bit gauss_held = 0;
  real gauss_next;

  // Box-Muller on $random with both outputs used, since Icarus's $dist_normal returns integers
  function automatic real gauss();
    real radius, angle;
    if (gauss_held) begin
      gauss_held = 0;
      return gauss_next;
    end
    radius = $sqrt(-2.0 * $ln(($unsigned($random(seed)) + 0.5) / 4294967296.0));
    angle = 6.283185307179586 * ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    gauss_next = radius * $sin(angle);
    gauss_held = 1;
    return radius * $cos(angle);
  endfunction

  // Flicker: one AR(1) section per octave from fs/2 down, each with the variance of one
  // octave of S(f) = level/f. A section is updated only at 16 times its pole frequency or
  // faster, and driven by uniform draws. Each slow section sums many draws, so its output is
  // Gaussian, and a Box-Muller draw would cost three times more. The whole $random word is
  // used, since its low 16 bits alone put lines about 12 dB high in the flicker spectrum.
  localparam int SECTIONS = 20;
  localparam real REFRESH = 16.0;

  real flicker_pole  [0:SECTIONS-1];
  int  flicker_mask  [0:SECTIONS-1];       // update when count & mask is 0
  real flicker1_scale [0:SECTIONS-1], flicker1_state [0:SECTIONS-1];
  real flicker2_scale [0:SECTIONS-1], flicker2_state [0:SECTIONS-1];
  real flicker1 = 0.0, flicker2 = 0.0;      // OTA1 and OTA2 flicker, V
  int  flicker_count = 0;

  task automatic flicker_setup();
    real corner, pole, section;
    int every;
    for (int i = 0; i < SECTIONS; i++) begin
      corner = fs / 2.0 / (2.0 ** i);
      every = 1;
      while (REFRESH * corner * every * 2 <= fs) every *= 2;
      pole = $exp(-6.283185307179586 * corner * every / fs);
      flicker_mask[i] = every - 1;
      flicker_pole[i] = pole;
      // Each section's variance per unit level, for a low-frequency density of
      // 2 ln2 / (pi corner), as in the continuous sum that gives level/f
      section = $ln(2.0) * fs / (3.141592653589793 * corner * every) * (1.0 - pole) / (1.0 + pole);
      flicker1_state[i] = $sqrt(section * ota1_flicker) * gauss();
      flicker2_state[i] = $sqrt(section * ota2_flicker) * gauss();
      flicker1 += flicker1_state[i];
      flicker2 += flicker2_state[i];
      // scale on a signed 32-bit draw, for unit variance
      section = $sqrt(section * (1.0 - pole * pole) * 12.0) / 4294967296.0;
      flicker1_scale[i] = section * $sqrt(ota1_flicker);
      flicker2_scale[i] = section * $sqrt(ota2_flicker);
    end
  endtask

  // Kept static, since automatic variables cost Icarus about twice the time here
  function void flicker_step();
    int i;
    real updated;
    i = 0;
    while (i < SECTIONS && (flicker_count & flicker_mask[i]) == 0) begin
      updated = flicker_pole[i] * flicker1_state[i] + flicker1_scale[i] * ($random(seed) + 0.5);
      flicker1 += updated - flicker1_state[i];
      flicker1_state[i] = updated;
      updated = flicker_pole[i] * flicker2_state[i] + flicker2_scale[i] * ($random(seed) + 0.5);
      flicker2 += updated - flicker2_state[i];
      flicker2_state[i] = updated;
      i++;
    end
    flicker_count++;
  endfunction

  real input_sigma, int2_sigma;

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "tabis_model: no +params=PATH");
    void'($value$plusargs("seed=%d", seed));
    read_params(path);

    a1 = param("a1");  a2 = param("a2");  b2 = param("b2");  vref = param("vref");
    for (int i = 0; i < 10; i++) g[i] = value[name_index("g0") + i];
    c1 = param("c1");  c2 = param("c2");  c3 = param("c3");  c4 = param("c4");  k = param("k");
    d10 = param("d10");  d11 = param("d11");  d12 = param("d12");
    d30 = param("d30");  d31 = param("d31");  d32 = param("d32");
    int2_leak = param("int2_leak");  int2_gain = param("int2_gain");
    comp_offset = param("comp_offset");  comp_hysteresis = param("comp_hysteresis");
    ktc1_var = param("ktc1_var");  ktc2_var = param("ktc2_var");
    ota1_thermal_var = param("ota1_thermal_var");  ota1_flicker = param("ota1_flicker");
    ota2_thermal_var = param("ota2_thermal_var");  ota2_flicker = param("ota2_flicker");
    fs = param("fs");

    if (ktc1_var < 0 || ktc2_var < 0 || ota1_thermal_var < 0 || ota2_thermal_var < 0 ||
        ota1_flicker < 0 || ota2_flicker < 0)
      $fatal(1, "tabis_model: a noise variance or level is negative");
    if (fs <= 0) $fatal(1, "tabis_model: fs must be positive");
    input_sigma = $sqrt(ktc1_var + ota1_thermal_var);
    int2_sigma = $sqrt(ktc2_var + ota2_thermal_var);
    flicker_setup();
  end

  // FIRST INTEGRATOR STEP
  int int1_unconverged = 0;    // steps whose fixed-point solution did not settle

  function automatic real g_of(real v);
    return g[0] + v * (g[1] + v * (g[2] + v * (g[3] + v * (g[4] + v * (g[5] + v * (g[6] + v * (g[7]
           + v * (g[8] + v * g[9]))))))));
  endfunction

  // y is the decision the DAC used: c4 is the DAC's own charge error per decision
  function automatic real int1_step(real v_start, real step, real y);
    real fixed, v_end, v_next, error;
    fixed = v_start + a1 * step + c3 * step + c4 * y - c1 * g_of(v_start) + k;
    v_end = fixed;
    if (c2 != 0.0) begin
      v_end = fixed + c2 * g_of(fixed);
      for (int pass = 1; pass < 8; pass++) begin
        v_next = fixed + c2 * g_of(v_end);
        if ((v_next - v_end) < 1e-9 && (v_end - v_next) < 1e-9) begin
          v_end = v_next;
          break;
        end
        v_end = v_next;
        if (pass == 7) int1_unconverged++;
      end
    end
    error = step * (d10 + v_start * (d11 + v_start * d12))
          + step * step * step * (d30 + v_start * (d31 + v_start * d32));
    return v_end + error;
  endfunction

  // SEQUENCER AND CLOCK GATE
  logic gclk, bias_en, run, rst, run_latched;

  always @(clk or run)
    if (!clk) run_latched <= run;

  assign gclk = clk & run_latched;

  tabis_seq sequencer (
      .clk(clk), .gclk(gclk), .pd(pd),
      .bias_en(bias_en), .run(run), .rst(rst), .valid(valid)
  );

  // LOOP
  real v1 = 0.0, v2 = 0.0;     // differential integrator outputs, V
  real u = 0.0, v1_sampled = 0.0;
  logic y_positive = 0;
  real y;

  assign y = y_positive ? 1.0 : -1.0;
  assign dout = y_positive & valid;

  // End of phase 1: int1 samples the input and int2 samples v1. The kT/C and sampled
  // thermal terms at each input are one draw of their summed variance.
  always @(negedge gclk) begin
    if (ota1_flicker > 0 || ota2_flicker > 0) flicker_step();
    u = vin + flicker1;
    if (input_sigma > 0) u += input_sigma * gauss();
    v1_sampled = v1 + flicker2;
    if (int2_sigma > 0) v1_sampled += int2_sigma * gauss();
  end

  // End of phase 2: both integrators settle, then the comparator decides
  always @(posedge gclk or posedge rst) begin
    real v2_next;
    if (rst) begin
      v1 <= 0.0;
      v2 <= 0.0;
      y_positive <= 0;
    end else begin
      v2_next = (1.0 - int2_leak) * v2 + int2_gain * (a2 * v1_sampled - b2 * y * vref);
      v1 <= int1_step(v1, u - y * vref, y);
      v2 <= v2_next;
      y_positive <= v2_next > comp_offset - y * comp_hysteresis / 2.0;
    end
  end

endmodule
