"""Data-valid time after power-down release, the common modes at the VALID edge, and lost state."""

import numpy as np

from common import (clocks_after_valid, cpu_per_clock, load, logic_threshold, lost_state, read_clocks, report,
                    report_all)
from meas import waves

COLUMNS = ["v(clk)", "v(pd)", "v(valid)", "v(dout)", "v(xdut.gclk)", "v(vdd)", "v(xdut.o1p)", "v(xdut.o1n)",
           "v(xdut.o2p)", "v(xdut.o2n)", "v(xdut.xint1.x1p)", "v(xdut.xint1.x1n)", "v(xdut.xint2.x2p)",
           "v(xdut.xint2.x2n)", "v(xdut.p2d)"]


def measure(data):
    """Figures at the VALID edge, and the lost state over every whole clock after it (DC input 0)."""
    time = data["time"]
    level = logic_threshold(data)
    release = waves.crossings(time, data["v(pd)"], level, "fall")
    valid = waves.crossings(time, data["v(valid)"], level, "rise")
    if release.size != 1 or valid.size != 1:
        raise waves.WaveError(f"expected one PD fall and one VALID rise, found {release.size} and {valid.size}")
    edge = valid[0]

    def mean_of(p, n):
        return float(waves.sample(time, (data[p] + data[n]) / 2, edge)[0])

    half_supply = float(waves.sample(time, data["v(vdd)"], edge)[0]) / 2
    cm1 = mean_of("v(xdut.o1p)", "v(xdut.o1n)")
    cm2 = mean_of("v(xdut.o2p)", "v(xdut.o2n)")
    figures = {"time_us": (edge - release[0]) * 1e6,
               "cm_error_mv": 1e3 * max(abs(cm1 - half_supply), abs(cm2 - half_supply)),
               "cm1_v": cm1, "cm2_v": cm2,
               "ota1_input_cm_v": mean_of("v(xdut.xint1.x1p)", "v(xdut.xint1.x1n)"),
               "ota2_input_cm_v": mean_of("v(xdut.xint2.x2p)", "v(xdut.xint2.x2n)")}

    falls, _ = clocks_after_valid(data)
    bits, v1 = read_clocks(data, falls)
    figures.update(lost_state(data, falls, bits, v1, np.zeros(bits.size)))
    return figures


def main():
    figures = measure(load("datavalid.txt", COLUMNS))
    report_all(figures)
    report("cpu_s_per_clock", cpu_per_clock(21e-6), 3)


if __name__ == "__main__":
    main()
