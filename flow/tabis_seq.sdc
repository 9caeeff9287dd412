set period [expr {1000.0 / 1.024}]

# CLOCKS
create_clock -name clk -period $period [get_ports clk]

# gclk is CLKB through the kit clock gate outside this block, so it is declared here as a clock of
# the same period and phase, later by the gate's delay. No path inside the block runs between the two.
create_clock -name gclk -period $period [get_ports gclk]
set_clock_latency -source 0.4 [get_clocks gclk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_1 -pin GCLK [get_ports gclk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports pd]
set_load 0.02 [all_outputs]

# OUTPUTS
# run goes to the clock gate's enable latch, which closes at the CLKB rise. The gate's hold time
# is under 10 ps in both views, and 0.1 ns leaves room for the skew of CLKB between the two.
set_output_delay -clock clk -max 1.0 [get_ports run]
set_output_delay -clock clk -min -0.1 [get_ports run]
set_output_delay -clock gclk -max 2.0 [get_ports {rst valid}]
set_output_delay -clock gclk -min 0.0 [get_ports {rst valid}]

# POWER-DOWN
# pd is asynchronous. Its release reaches the clk flops through the two-flop synchroniser and the
# gclk flops while the gate is still closed, so only a bound on its delay is kept.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
