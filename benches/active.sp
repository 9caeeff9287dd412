* TABIS active: supply current while converting a quarter-scale DC input
* chgtol sits below the charge of a kit cell's internal node (about 1.8 fC), because with the
* default 10 fC a step into the P2D edge could throw the phase-1 latch into its other state
.option num_threads=1 method=gear klu chgtol=1e-15
.param vin_dc=0.25 vin_amp=0 fin=1k ibias=10u tpd=1u
.include build/seq/tabis_seq.spice
.include spice/tabis.spice
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk valid xdut.gclk vdd#branch
tran 1n 40u 0 5n
rusage trantime
wrdata supply.txt v(clk) v(valid) v(xdut.gclk) i(vdd)
.endc
.end
