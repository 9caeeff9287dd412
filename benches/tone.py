"""SINAD of the whole modulator on a -6 dBFS 2 kHz sine, after sinc3 decimation by 32."""

import numpy as np

from common import clocks_after_valid, cpu_per_clock, load, lost_state, read_clocks, report, report_all
from meas import decimate

SETTLE, FILL, PERIOD, RATIO = 32, 96, 512, 32
AMPLITUDE, FREQUENCY = 0.5, 2e3
COLUMNS = ["v(clk)", "v(dout)", "v(valid)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.gclk)"]


def measure(data):
    """Sine fit after the sinc3 filter, and the lost state over every clock read."""
    falls, _ = clocks_after_valid(data, SETTLE + FILL + PERIOD)
    bits, v1 = read_clocks(data, falls)
    stream = 2.0 * bits[SETTLE:] - 1.0
    output, ends = decimate.sinc3(stream, RATIO)
    keep = ends >= FILL
    delay = (3 * RATIO - 3) / 2
    amplitude, offset, residual = decimate.sine_fit(output[keep], 1.0 / PERIOD, ends[keep] - delay)
    figures = {"amplitude_fs": amplitude, "offset_fs": offset, "sinad_db": decimate.sinad_db(amplitude, residual)}

    # sine phase is zero at t = 0, and the input is sampled at the CLK fall
    inputs = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * falls[:-1])
    figures.update(lost_state(data, bits, v1, inputs))
    return figures


def main():
    figures = measure(load("modulator.txt", COLUMNS))
    report_all(figures)
    report("cpu_s_per_clock", cpu_per_clock(642e-6), 3)


if __name__ == "__main__":
    main()
