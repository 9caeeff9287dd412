* TABIS pd: supply current in power-down with CLK running and the bench bias off
* chgtol sits below the charge of a kit cell's internal node (about 1.8 fC), because with the
* default 10 fC a step into the P2D edge could throw the phase-1 latch into its other state
.option num_threads=1 method=gear klu chgtol=1e-15
.param vin_dc=0 vin_amp=0 fin=1k ibias=0 tpd=1
.include build/seq/tabis_seq.spice
.include spice/tabis.spice
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk valid vdd#branch vrefp#branch vrefn#branch vcm#branch vinp#branch vinn#branch
tran 1n 20u 0 5n
rusage trantime
wrdata supply.txt v(clk) v(valid) i(vdd) i(vrefp) i(vrefn) i(vcm) i(vinp) i(vinn)
.endc
.end
