"""SINAD of the whole modulator on a -6 dBFS 2 kHz sine, after sinc3 decimation by 32."""

import numpy as np

from common import cpu_per_clock, decisions_after_valid, load, report
from meas import decimate

SETTLE, FILL, PERIOD, RATIO = 32, 96, 512, 32

data = load("modulator.txt", ["v(clk)", "v(dout)", "v(valid)", "v(xdut.o1p)", "v(xdut.o1n)"])
bits, _, _ = decisions_after_valid(data, SETTLE + FILL + PERIOD)
stream = 2.0 * bits[SETTLE:] - 1.0
output, ends = decimate.sinc3(stream, RATIO)
keep = ends >= FILL
delay = (3 * RATIO - 3) / 2
amplitude, offset, residual = decimate.sine_fit(output[keep], 1.0 / PERIOD, ends[keep] - delay)
report("amplitude_fs", amplitude)
report("offset_fs", offset)
report("sinad_db", decimate.sinad_db(amplitude, residual))
report("cpu_s_per_clock", cpu_per_clock(642e-6), 3)
