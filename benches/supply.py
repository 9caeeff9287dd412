"""Average currents over whole clocks at the end of a supply-current bench."""

import sys

import numpy as np

from common import cpu_per_clock, load, report, report_all, supply_current
from meas import waves

SOURCES = {"i(vrefp)": "refp_current_ua", "i(vrefn)": "refn_current_ua", "i(vcm)": "vcm_current_ua",
           "i(vinp)": "inp_current_ua", "i(vinn)": "inn_current_ua"}


def check_state(data, clocks, state):
    """The macro must be converting over the window (active) or stay powered down (pd).

    Converting means that VALID rose exactly once, before the window, and
    that GCLK fired once in every clock period of the window.
    """
    time, clock = data["time"], data["v(clk)"]
    level = float(np.max(clock)) / 2
    valid = data["v(valid)"]
    if state == "pd":
        if np.any(valid > level):
            raise waves.WaveError("VALID rose in power-down")
        return
    if state != "active":
        raise ValueError(f"state must be active or pd, not {state}")
    rises = waves.crossings(time, clock, level, "rise")
    if rises.size < clocks + 1:
        raise waves.WaveError(f"only {rises.size} clocks in the record, {clocks + 1} needed")
    window = rises[-clocks - 1:]
    valid_rises = waves.crossings(time, valid, level, "rise")
    if waves.edges(time, valid, level) != 1 or valid_rises.size != 1 or valid_rises[0] >= window[0]:
        raise waves.WaveError("VALID did not rise exactly once before the averaging window")
    pulses = waves.crossings(time, data["v(xdut.gclk)"], level, "rise")
    counts = np.histogram(pulses, bins=window)[0]
    if np.any(counts != 1):
        raise waves.WaveError(f"GCLK fired {counts.min()} to {counts.max()} times in a clock of the window")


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


def main(stop_time, clocks, state):
    columns = ["v(clk)", "i(vdd)", "v(valid)"] + (["v(xdut.gclk)"] if state == "active" else [])
    data = load("supply.txt", columns, optional=list(SOURCES))
    check_state(data, clocks, state)
    figures = measure(data, clocks)
    report_all(figures)
    report("cpu_s_per_clock", cpu_per_clock(stop_time), 3)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[3] not in ("active", "pd"):
        sys.exit("usage: supply.py STOP_TIME CLOCKS active|pd")
    main(float(sys.argv[1]), int(sys.argv[2]), sys.argv[3])
