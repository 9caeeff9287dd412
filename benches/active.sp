* TABIS active: supply current while converting a quarter-scale DC input
.option num_threads=1 method=gear klu
.param vin_dc=0.25 vin_amp=0 fin=1k ibias=10u tpd=1u
.include spice/tabis.spice
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk valid vdd#branch
tran 1n 40u 0 2n
rusage trantime
wrdata supply.txt v(clk) v(valid) i(vdd)
.endc
.end
