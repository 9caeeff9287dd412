* TABIS datavalid: release from power-down, data-valid time and common mode
* chgtol sits below the charge of a kit cell's internal node (about 1.8 fC), because with the
* default 10 fC a step into the P2D edge could throw the phase-1 latch into its other state
.option num_threads=1 method=gear klu chgtol=1e-15
.param vin_dc=0 vin_amp=0 fin=1k ibias=10u tpd=1u
.include build/seq/tabis_seq.spice
.include spice/tabis.spice
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk pd valid dout vdd xdut.gclk xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.xint1.x1p xdut.xint1.x1n
+ xdut.xint2.x2p xdut.xint2.x2n xdut.p2d
tran 1n 21u 0 5n
rusage trantime
wrdata datavalid.txt v(clk) v(pd) v(valid) v(dout) v(xdut.gclk) v(vdd) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p)
+ v(xdut.o2n) v(xdut.xint1.x1p) v(xdut.xint1.x1n) v(xdut.xint2.x2p) v(xdut.xint2.x2n) v(xdut.p2d)
.endc
.end
