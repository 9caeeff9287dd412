"""Corrected bitstream mean of the whole modulator at a quarter-scale DC input."""

import sys

from common import cpu_per_clock, decisions_after_valid, load, report
from meas import bitmean

SETTLE, WINDOW = 32, 256
A1, VREF, VIN = 0.25, 1.0, 0.25


def main(stop_time, log=None):
    data = load("modulator.txt", ["v(clk)", "v(dout)", "v(valid)", "v(xdut.o1p)", "v(xdut.o1n)"])
    bits, v1, _ = decisions_after_valid(data, SETTLE + WINDOW)
    window = bits[SETTLE:]
    mean = bitmean.corrected_mean(window, v1[SETTLE], v1[SETTLE + WINDOW], A1, VREF)
    report("plain_mean", float((2 * window - 1).mean()))
    report("corrected_mean", mean)
    report("error_pct", bitmean.error_pct(mean, VIN, VREF))
    report("cpu_s_per_clock", cpu_per_clock(stop_time, log), 3)


if __name__ == "__main__":
    main(float(sys.argv[1]) if len(sys.argv) > 1 else 300e-6)
