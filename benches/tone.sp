* TABIS tone: whole modulator, -6 dBFS 2 kHz sine, sinc3 decimation and sine fit
* chgtol sits below the charge of a kit cell's internal node (about 1.8 fC), because with the
* default 10 fC a step into the P2D edge could throw the phase-1 latch into its other state
* ngspice drops trtol to 1 once an XSPICE device is present; the sequencer's bridges are digital
* only, so xtrtol keeps the default truncation tolerance for the analog part
* Trapezoidal integration with a 20 ns step limit takes half the Newton iterations of gear at 5 ns
* for the same charge tolerance, and moves each int1 step by about 5 uV rms
.option num_threads=1 method=trap klu xtrtol=7 chgtol=1e-15
.param vin_dc=0 vin_amp=0.5 fin=2k ibias=10u tpd=1u
.include spice/tabis_seq_rtl.spice
.include spice/tabis.spice
.model tabis_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/tabis_seq.vvp"]
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk dout valid vdd xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.y xdut.xcomp.q xdut.xcomp.qb
+ xdut.xcomp.sa xdut.xcomp.sb xdut.xcomp.clearb xdut.p1 xdut.p2d xdut.stb xdut.gclk
+ xdut.dpp_b xdut.dpn xdut.dnp_b xdut.dnn
tran 1n 642u 0 20n
rusage trantime
wrdata modulator.txt v(clk) v(dout) v(valid) v(xdut.o1p) v(xdut.o1n) v(xdut.gclk) v(xdut.o2p) v(xdut.o2n)
+ v(xdut.p2d)
wrdata decision.txt v(clk) v(vdd) v(xdut.o2p) v(xdut.o2n) v(xdut.y) v(xdut.xcomp.q)
+ v(xdut.xcomp.qb) v(xdut.xcomp.sa) v(xdut.xcomp.sb) v(xdut.xcomp.clearb) v(xdut.p1) v(xdut.p2d)
+ v(xdut.stb) v(xdut.gclk) v(xdut.dpp_b) v(xdut.dpn) v(xdut.dnp_b) v(xdut.dnn)
.endc
.end
