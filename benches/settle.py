"""Settling and sampling errors of int1 from the settle bench."""

import numpy as np

from common import CLOCK_PERIOD, load, report
from meas import settling, waves

HALF = CLOCK_PERIOD / 2
GUARD = 2e-9

A1 = 0.25
STEP_TOLERANCE = 0.02

data = load("settle.txt", ["v(clk)", "v(p1d)", "v(o1p)", "v(o1n)", "v(inp)", "v(inn)",
                           "v(vrefp)", "v(vrefn)", "v(xint1.b1p)", "v(xint1.b1n)"])
time = data["time"]
high = float(np.max(data["v(clk)"]))
rise = waves.crossings(time, data["v(clk)"], high / 2, "rise")
fall = waves.crossings(time, data["v(clk)"], high / 2, "fall")
if rise.size != 10 or fall.size != 10:
    raise SystemExit(f"expected 10 clocks, found {rise.size} rises and {fall.size} falls")
v1 = data["v(o1p)"] - data["v(o1n)"]


def at(t):
    return float(waves.sample(time, v1, t)[0])


# STEPS IN PHASE 2, HOLD IN PHASE 1
errors = {}
for k, label, decision in ((7, "rise", -1), (8, "fall", 1)):
    start = at(fall[k])
    # The row holds for a full-scale step with the opposite feedback, so a step that is not one voids the run.
    applied = waves.sample(time, data["v(inp)"] - data["v(inn)"], fall[k] - GUARD)[0]
    reference = waves.sample(time, data["v(vrefp)"] - data["v(vrefn)"], rise[k + 1] - GUARD)[0]
    expected = A1 * (applied - decision * reference)
    if abs(at(rise[k + 1] - GUARD) - start - expected) > STEP_TOLERANCE * abs(expected):
        raise SystemExit(f"clock {k}: v1 stepped {at(rise[k + 1] - GUARD) - start:.4f} V, "
                         f"a full-scale step with the opposite feedback gives {expected:.4f} V")
    errors[f"p2_{label}"] = settling.step_error_pct(at(fall[k] + HALF), at(rise[k + 1] - GUARD), start)
    settled = at(rise[k + 1] - GUARD)
    errors[f"p1_{label}"] = (100.0 * (at(rise[k + 1] + HALF) - at(fall[k + 1] - GUARD))
                             / (settled - start))
for name, value in errors.items():
    report(f"error_{name}_pct", value)
report("step_rise_v", at(rise[8] - GUARD) - at(fall[7]))
report("step_fall_v", at(rise[9] - GUARD) - at(fall[8]))
report("error_pct", abs(settling.worst(list(errors.values()))))

# SAMPLING ERROR
p1d_fall = waves.crossings(time, data["v(p1d)"], high / 2, "fall")
for k, label in ((3, "mid_y1"), (4, "mid_y0"), (5, "quarter_y1"), (6, "quarter_y0")):
    edges = p1d_fall[(p1d_fall > rise[k]) & (p1d_fall < rise[k + 1])]
    if edges.size != 1:
        raise SystemExit(f"no single P1D fall in clock {k}")
    t = edges[0] - 1e-9
    sampled = waves.sample(time, data["v(xint1.b1p)"] - data["v(xint1.b1n)"], t)[0]
    applied = waves.sample(time, data["v(inp)"] - data["v(inn)"], t)[0]
    report(f"sampling_{label}_pct", 100.0 * (sampled - applied) / 1.0)
