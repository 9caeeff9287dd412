* TABIS mean: whole modulator, quarter-scale DC input, corrected bitstream mean
.option num_threads=1 method=gear klu
.param vin_dc=0.25 vin_amp=0 fin=1k ibias=10u tpd=1u
.include spice/tabis.spice
.include benches/modulator.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk dout valid xdut.o1p xdut.o1n
tran 1n 300u 0 2n
rusage trantime
wrdata modulator.txt v(clk) v(dout) v(valid) v(xdut.o1p) v(xdut.o1n)
.endc
.end
