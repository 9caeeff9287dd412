"""Average VDD current over whole clocks at the end of a supply-current bench."""

import sys

from common import cpu_per_clock, load, report, supply_current

stop_time, clocks = float(sys.argv[1]), int(sys.argv[2])
data = load("supply.txt", ["v(clk)", "i(vdd)"])
report("current_ua", 1e6 * supply_current(data["time"], data["i(vdd)"], data["v(clk)"], clocks))
report("clocks_averaged", clocks)
report("cpu_s_per_clock", cpu_per_clock(stop_time), 3)
