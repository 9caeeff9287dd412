"""Settling and sampling errors of int1 from the settle bench."""

import numpy as np

from common import A1, CLOCK_PERIOD, load, report_all
from meas import settling, waves

HALF = CLOCK_PERIOD / 2
GUARD = 2e-9
COLUMNS = ["v(clk)", "v(p1d)", "v(o1p)", "v(o1n)", "v(inp)", "v(inn)", "v(vrefp)", "v(vrefn)",
           "v(xint1.b1p)", "v(xint1.b1n)"]


def measure(data):
    time = data["time"]
    high = float(np.max(data["v(clk)"]))
    rise = waves.crossings(time, data["v(clk)"], high / 2, "rise")
    fall = waves.crossings(time, data["v(clk)"], high / 2, "fall")
    if rise.size != 10 or fall.size != 10:
        raise waves.WaveError(f"expected 10 clocks, found {rise.size} rises and {fall.size} falls")
    v1 = data["v(o1p)"] - data["v(o1n)"]

    def at(t):
        return float(waves.sample(time, v1, t)[0])

    # STEPS IN PHASE 2, HOLD IN PHASE 1
    # Each error is taken against the ideal full-scale step from the pin voltages, so a static error or a
    # step that is not the full-scale one shows in the figure. The stretched phases give the settled
    # value too, whose distance from the end-of-phase value is the dynamic part alone.
    figures, errors, dynamic = {}, {}, {}
    for k, label, decision in ((7, "rise", -1), (8, "fall", 1)):
        start = at(fall[k])
        applied = waves.sample(time, data["v(inp)"] - data["v(inn)"], fall[k] - GUARD)[0]
        reference = waves.sample(time, data["v(vrefp)"] - data["v(vrefn)"], rise[k + 1] - GUARD)[0]
        ideal = start + A1 * (applied - decision * reference)
        errors[f"p2_{label}"] = settling.step_error_pct(at(fall[k] + HALF), ideal, start)
        errors[f"p1_{label}"] = settling.step_error_pct(at(rise[k + 1] + HALF), ideal, start)
        dynamic[f"p2_{label}"] = settling.step_error_pct(at(fall[k] + HALF), at(rise[k + 1] - GUARD), start)
        dynamic[f"p1_{label}"] = settling.step_error_pct(at(rise[k + 1] + HALF), at(fall[k + 1] - GUARD), start)
        figures[f"step_{label}_v"] = at(rise[k + 1] - GUARD) - start
    for name, value in errors.items():
        figures[f"error_{name}_pct"] = value
    for name, value in dynamic.items():
        figures[f"dynamic_{name}_pct"] = value
    figures["error_pct"] = abs(settling.worst(list(errors.values())))

    # SAMPLING ERROR
    p1d_fall = waves.crossings(time, data["v(p1d)"], high / 2, "fall")
    for k, label in ((3, "mid_y1"), (4, "mid_y0"), (5, "quarter_y1"), (6, "quarter_y0")):
        edges = p1d_fall[(p1d_fall > rise[k]) & (p1d_fall < rise[k + 1])]
        if edges.size != 1:
            raise waves.WaveError(f"no single P1D fall in clock {k}")
        t = edges[0] - 1e-9
        sampled = waves.sample(time, data["v(xint1.b1p)"] - data["v(xint1.b1n)"], t)[0]
        applied = waves.sample(time, data["v(inp)"] - data["v(inn)"], t)[0]
        figures[f"sampling_{label}_pct"] = 100.0 * (sampled - applied) / 1.0
    return figures


def main():
    report_all(measure(load("settle.txt", COLUMNS)))


if __name__ == "__main__":
    main()
