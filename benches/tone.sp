* TABIS tone: whole modulator, -6 dBFS 2 kHz sine, sinc3 decimation and sine fit
.option num_threads=1 method=gear klu
.param vin_dc=0 vin_amp=0.5 fin=2k ibias=10u tpd=1u
.include spice/tabis.spice
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk dout valid xdut.o1p xdut.o1n
tran 1n 642u 0 2n
rusage trantime
wrdata modulator.txt v(clk) v(dout) v(valid) v(xdut.o1p) v(xdut.o1n)
.endc
.end
