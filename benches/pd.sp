* TABIS pd: supply current in power-down with CLK running and the bench bias off
.option num_threads=1 method=gear klu
.param vin_dc=0 vin_amp=0 fin=1k ibias=0 tpd=1
.include spice/tabis.spice
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk vdd#branch
tran 1n 20u 0 2n
rusage trantime
wrdata supply.txt v(clk) i(vdd)
.endc
.end
