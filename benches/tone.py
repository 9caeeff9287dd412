"""SINAD of the whole modulator on a -6 dBFS 2 kHz sine, after sinc3 decimation by 32."""

import numpy as np

from common import clocks_after_valid, cpu_per_clock, load, lost_state, read_clocks, report, report_all
from meas import decimate, loop

SETTLE, FILL, PERIOD, RATIO = 32, 96, 512, 32
# An ideal loop's figure on a record this short moves by 4 dB with 10 uV of input noise, so the
# reference is the median of fixed-seed runs with that much dither.
IDEAL_RUNS, IDEAL_DITHER = 64, 10e-6
AMPLITUDE, FREQUENCY = 0.5, 2e3
COLUMNS = ["v(clk)", "v(dout)", "v(valid)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.gclk)",
           "v(xdut.o2p)", "v(xdut.o2n)", "v(xdut.p2d)"]


def sine_after_sinc3(stream):
    """Amplitude, offset and SINAD of a +1/-1 stream, settling clocks included."""
    output, ends = decimate.sinc3(stream[SETTLE:], RATIO)
    keep = ends >= FILL
    delay = (3 * RATIO - 3) / 2
    amplitude, offset, residual = decimate.sine_fit(output[keep], 1.0 / PERIOD, ends[keep] - delay)
    return amplitude, offset, decimate.sinad_db(amplitude, residual)


def ideal_sinad(inputs):
    """SINAD of the ideal loop on the same input, once per dither seed."""
    runs = [inputs + np.random.default_rng(seed).normal(0.0, IDEAL_DITHER, inputs.size) for seed in range(IDEAL_RUNS)]
    return np.array([sine_after_sinc3(loop.decisions(run))[2] for run in runs])


def measure(data):
    """Sine fit after the sinc3 filter against an ideal loop's, and the lost state over every clock read.

    The ideal loop takes the same input at the same clocks from zero state,
    so that the short record's own limit is known; its median over the
    dither seeds is the reference. The sine's phase is zero
    at t = 0, and the input is sampled at the CLK fall.
    """
    falls, _ = clocks_after_valid(data, SETTLE + FILL + PERIOD)
    bits, v1 = read_clocks(data, falls)
    inputs = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * falls[:-1])
    amplitude, offset, sinad = sine_after_sinc3(2.0 * bits - 1.0)
    ideal = ideal_sinad(inputs)
    figures = {"amplitude_fs": amplitude, "offset_fs": offset, "sinad_db": sinad,
               "ideal_sinad_db": float(np.median(ideal)), "ideal_sinad_min_db": float(ideal.min()),
               "ideal_sinad_max_db": float(ideal.max()), "sinad_loss_db": float(np.median(ideal)) - sinad}
    figures.update(lost_state(data, falls, bits, v1, inputs))
    return figures


def main():
    figures = measure(load("modulator.txt", COLUMNS))
    report_all(figures)
    report("cpu_s_per_clock", cpu_per_clock(642e-6), 3)


if __name__ == "__main__":
    main()
