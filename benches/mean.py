"""Corrected bitstream mean of the whole modulator at a quarter-scale DC input."""

import sys

import numpy as np

from common import (A1, VREF, clocks_after_valid, cpu_per_clock, load, lost_state, read_clocks, report,
                    report_all)
from meas import bitmean

SETTLE, WINDOW = 32, 256
VIN = 0.25
COLUMNS = ["v(clk)", "v(dout)", "v(valid)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.gclk)",
           "v(xdut.o2p)", "v(xdut.o2n)", "v(xdut.p2d)"]


def measure(data):
    """Plain and corrected means of the window, and the lost state over every clock read."""
    falls, _ = clocks_after_valid(data, SETTLE + WINDOW)
    bits, v1 = read_clocks(data, falls)
    window = bits[SETTLE:]
    mean = bitmean.corrected_mean(window, v1[SETTLE], v1[SETTLE + WINDOW], A1, VREF)
    figures = {"plain_mean": float((2 * window - 1).mean()), "corrected_mean": mean,
               "error_pct": bitmean.error_pct(mean, VIN, VREF)}
    figures.update(lost_state(data, falls, bits, v1, np.full(bits.size, VIN)))
    return figures


def main(stop_time, log=None):
    figures = measure(load("modulator.txt", COLUMNS))
    report_all(figures)
    report("cpu_s_per_clock", cpu_per_clock(stop_time, log), 3)


if __name__ == "__main__":
    main(float(sys.argv[1]) if len(sys.argv) > 1 else 300e-6)
