"""Data-valid time after power-down release, and the common modes at the VALID edge."""

import numpy as np

from common import cpu_per_clock, load, report
from meas import waves

data = load("datavalid.txt", ["v(clk)", "v(pd)", "v(valid)", "v(vdd)", "v(xdut.o1p)", "v(xdut.o1n)",
                              "v(xdut.o2p)", "v(xdut.o2n)", "v(xdut.xint1.x1p)", "v(xdut.xint1.x1n)",
                              "v(xdut.xint2.x2p)", "v(xdut.xint2.x2n)"])
time = data["time"]
high = float(np.max(data["v(clk)"]))
release = waves.crossings(time, data["v(pd)"], high / 2, "fall")
valid = waves.crossings(time, data["v(valid)"], high / 2, "rise")
if release.size != 1 or valid.size != 1:
    raise SystemExit(f"expected one PD fall and one VALID rise, found {release.size} and {valid.size}")
edge = valid[0]


def mean_of(p, n):
    return float(waves.sample(time, (data[p] + data[n]) / 2, edge)[0])


half_supply = float(waves.sample(time, data["v(vdd)"], edge)[0]) / 2
cm1 = mean_of("v(xdut.o1p)", "v(xdut.o1n)")
cm2 = mean_of("v(xdut.o2p)", "v(xdut.o2n)")
report("time_us", (edge - release[0]) * 1e6)
report("cm_error_mv", 1e3 * max(abs(cm1 - half_supply), abs(cm2 - half_supply)))
report("cm1_v", cm1)
report("cm2_v", cm2)
report("ota1_input_cm_v", mean_of("v(xdut.xint1.x1p)", "v(xdut.xint1.x1n)"))
report("ota2_input_cm_v", mean_of("v(xdut.xint2.x2p)", "v(xdut.xint2.x2n)"))
report("cpu_s_per_clock", cpu_per_clock(21e-6), 3)
