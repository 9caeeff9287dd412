* Sequencer as its RTL in d_cosim, for the long whole-circuit benches
* The deck defines the model tabis_seq_vvp, which names the compiled RTL.
* Kit cells stay at the edges so that the analog blocks see real drive and load.
.subckt tabis_seq VDD VSS CLK GCLK PD BIAS_EN RUN RST VALID
xbias_en PD VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__inv_1
* six flop reset pins, 3.6 fF each
cbias_en BIAS_EN VSS 21.6f

* CLOCK AND RESET PIN LOADS
* two flop clock pins on CLK and four on GCLK, 1.8 fF each
cclk CLK VSS 3.6f
cgclk GCLK VSS 7.2f

* LOGIC
aadc [CLK GCLK PD] [clk_d gclk_d pd_d] seq_in
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
aseq [clk_d gclk_d pd_d] [run_d rst_d valid_d] null tabis_seq_vvp
adac [run_d rst_d valid_d] [run_a rst_a valid_a] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

* OUTPUT DRIVERS
* a flop's own output stage is about a buf_1
xrun run_a VSS VSS VDD VDD RUN sky130_fd_sc_hd__buf_1
xrst rst_a VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_1
xvalid valid_a VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_1
.ends tabis_seq
