"""Average VDD current over whole clocks at the end of a supply-current bench."""

import sys

import numpy as np

from common import CLOCK_PERIOD, cpu_per_clock, load, report
from meas import waves

stop_time, clocks = float(sys.argv[1]), int(sys.argv[2])
data = load("supply.txt", ["v(clk)", "i(vdd)"])
time = data["time"]
high = float(np.max(data["v(clk)"]))
rises = waves.crossings(time, data["v(clk)"], high / 2, "rise")
if rises.size < clocks + 1:
    raise SystemExit(f"only {rises.size} clocks in the record")
start, end = rises[-clocks - 1], rises[-1]
inside = (time >= start) & (time <= end)
charge = np.trapezoid(data["i(vdd)"][inside], time[inside])
# The voltage source's branch current flows into its + node, so the supply current is its negative.
report("current_ua", -1e6 * charge / (time[inside][-1] - time[inside][0]))
report("clocks_averaged", clocks)
report("cpu_s_per_clock", cpu_per_clock(stop_time), 3)
