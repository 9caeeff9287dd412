"""Average currents over whole clocks at the end of a supply-current bench."""

import sys

from common import cpu_per_clock, load, report, report_all, supply_current
from meas import waves

SOURCES = {"i(vrefp)": "refp_current_ua", "i(vrefn)": "refn_current_ua", "i(vcm)": "vcm_current_ua",
           "i(vinp)": "inp_current_ua", "i(vinn)": "inn_current_ua"}


def measure(data, clocks):
    """VDD current, and the reference and input currents where the record holds them, in uA.

    Every current is the one drawn from its source into the macro's pin, as
    for VDD, so a pin that returns current to its source reads negative.
    """
    time, clock = data["time"], data["v(clk)"]
    figures = {"current_ua": 1e6 * supply_current(time, data["i(vdd)"], clock, clocks)}
    present = [column for column in SOURCES if column in data]
    if present and len(present) != len(SOURCES):
        raise waves.WaveError(f"the record holds {present} but not all of {list(SOURCES)}")
    for column in present:
        figures[SOURCES[column]] = 1e6 * supply_current(time, data[column], clock, clocks)
    figures["clocks_averaged"] = clocks
    return figures


def main(stop_time, clocks):
    figures = measure(load("supply.txt", ["v(clk)", "i(vdd)"], optional=list(SOURCES)), clocks)
    report_all(figures)
    report("cpu_s_per_clock", cpu_per_clock(stop_time), 3)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: supply.py STOP_TIME CLOCKS")
    main(float(sys.argv[1]), int(sys.argv[2]))
