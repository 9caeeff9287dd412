* TABIS mean: whole modulator, quarter-scale DC input, corrected bitstream mean
* chgtol sits below the charge of a kit cell's internal node (about 1.8 fC), because with the
* default 10 fC a step into the P2D edge could throw the phase-1 latch into its other state
* ngspice drops trtol to 1 once an XSPICE device is present; the sequencer's bridges are digital
* only, so xtrtol keeps the default truncation tolerance for the analog part
* Trapezoidal integration with a 20 ns step limit takes half the Newton iterations of gear at 5 ns
* for the same charge tolerance, and moves each int1 step by about 5 uV rms
.option num_threads=1 method=trap klu xtrtol=7 chgtol=1e-15
.param vin_dc=0.25 vin_amp=0 fin=1k ibias=10u tpd=1u
.include spice/tabis_seq_rtl.spice
.include spice/tabis.spice
.model tabis_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/tabis_seq.vvp"]
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk dout valid xdut.gclk xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.p2d
tran 1n 300u 0 20n
rusage trantime
wrdata modulator.txt v(clk) v(dout) v(valid) v(xdut.o1p) v(xdut.o1n) v(xdut.gclk) v(xdut.o2p) v(xdut.o2n)
+ v(xdut.p2d)
.endc
.end
