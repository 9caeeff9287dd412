"""Settling-error characterisation of int1 at one corner, and its polynomial fit.

One transient walks int1 through steps from -2 V to +2 V (input minus
feedback) from several starting states.  Every phase of a measured clock is
stretched so the settled value is read in the same run, and the error at the
normal end of each phase is taken against it.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from common import CLOCK_PERIOD, cpu_seconds, load, report, run_ngspice  # noqa: E402
from meas import settling, waves  # noqa: E402

A1, VREF = 0.25, 1.0
HALF = CLOCK_PERIOD / 2
LONG = 2.5e-6
EDGE = 1e-9
STEPS = [-2.0, -1.5, -1.0, -0.5, -0.25, 0.25, 0.5, 1.0, 1.5, 2.0]
STARTS = [-0.5, 0.0, 0.5]
SWING = 0.75


def walk():
    """(input, decision) per clock: each (start, step) pair reached by preparing steps."""
    clocks, state = [], 0.0

    def apply(step):
        nonlocal state
        decision = 1 if step < 0 else -1
        clocks.append((step + decision * VREF, decision))
        state += A1 * step

    for step in STEPS:
        for start in STARTS:
            if abs(start + A1 * step) > SWING:
                continue
            while abs(start - state) > 1e-9:
                apply(float(np.clip((start - state) / A1, -2.0, 2.0)))
            apply(step)
    return clocks


def pwl(name, nodes, points):
    text = " ".join(f"{t * 1e9:.3f}n {v}" for t, v in points)
    return f"{name} {nodes} pwl({text})"


def deck(clocks, reset_clocks=2):
    level = {0: "0", 1: "{vdd}"}
    t = 100e-9
    clk, decision, reset = [(0, "0"), (t, "0")], [(0, "0")], [(0, "{vdd}")]
    inp, inn = [(0, "{vdd/2}")], [(0, "{vdd/2}")]
    schedule = [(0.0, -1, True)] * reset_clocks + [(u, y, False) for u, y in clocks]
    for index, (u, y, in_reset) in enumerate(schedule):
        phase = HALF if in_reset else LONG
        clk += [(t + EDGE, "{vdd}"), (t + phase, "{vdd}"), (t + phase + EDGE, "0")]
        decision += [(t + 100e-9, decision[-1][1]), (t + 100e-9 + EDGE, level[y > 0])]
        reset += [(t + 50e-9, reset[-1][1]), (t + 50e-9 + EDGE, level[in_reset])]
        t += phase
        following = schedule[index + 1][0] if index + 1 < len(schedule) else 0.0
        inp += [(t + 100e-9, inp[-1][1]), (t + 100e-9 + EDGE, f"{{vdd/2+{following / 2:.6f}}}")]
        inn += [(t + 100e-9, inn[-1][1]), (t + 100e-9 + EDGE, f"{{vdd/2-{following / 2:.6f}}}")]
        t += phase
        clk.append((t, "0"))
    stop = t + 200e-9
    text = f"""* TABIS model: int1 settling characterisation
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/tabis_int2.spice
.option num_threads=1 method=gear klu reltol=1e-4 vntol=1e-7
vdd vdd_s 0 {{vdd}}
rvdd vdd_s vdd 1
vss vss 0 0
vrefp vrefp_s 0 {{vdd/2+0.5}}
rrefp vrefp_s vrefp 100
vrefn vrefn_s 0 {{vdd/2-0.5}}
rrefn vrefn_s vrefn 100
vcm vcm_s 0 {{vdd/2}}
rcm vcm_s vcm 100
ibias 0 ibias 10u
ribias ibias 0 10meg
{pwl("vclk", "clk_s 0", clk)}
{pwl("vy", "y_s 0", decision)}
{pwl("vrst", "rst_s 0", reset)}
{pwl("vinp", "inp_s 0", inp)}
{pwl("vinn", "inn_s 0", inn)}
rclk clk_s clk 50
ry y_s y 50
rrst rst_s rstin 50
rinp inp_s inp 1k
rinn inn_s inn 1k
vrun run_s 0 {{vdd}}
rrun run_s run 50
xyb y vss vss vdd vdd yb sky130_fd_sc_hd__inv_1
xbias vdd vss ibias run vbp vbpc vbnc vbn tabis_bias
xclk vdd vss clk run rstin y yb clkb gclk p1 p1b p1d p1db p2 p2b p2d p2db stb
+ dpp_b dpn dnp_b dnn rst rstb tabis_clkgen
xint1 vdd vss inp inn vrefp vrefn vcm o1p o1n vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b dpp_b dpn dnp_b dnn rst rstb tabis_int1
xint2 vdd vss o1p o1n vrefp vrefn vcm o2p o2n vbp vbpc vbnc vbn
+ p1 p1b p1d p1db p2 p2b p2d p2db dpp_b dpn dnp_b dnn rst rstb tabis_int2
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk o1p o1n inp inn vrefp vrefn
tran 1n {stop * 1e6:.3f}u 0 5n
rusage trantime
wrdata characterise.txt v(clk) v(o1p) v(o1n) v(inp) v(inn) v(vrefp) v(vrefn)
.endc
.end
"""
    return text, reset_clocks


def measure(clocks, reset_clocks, folder):
    data = load("characterise.txt", ["v(clk)", "v(o1p)", "v(o1n)", "v(inp)", "v(inn)",
                                     "v(vrefp)", "v(vrefn)"], folder)
    time = data["time"]
    high = float(np.max(data["v(clk)"]))
    rise = waves.crossings(time, data["v(clk)"], high / 2, "rise")
    fall = waves.crossings(time, data["v(clk)"], high / 2, "fall")
    total = reset_clocks + len(clocks)
    if rise.size != total or fall.size != total:
        raise SystemExit(f"expected {total} clocks, found {rise.size} rises and {fall.size} falls")
    v1 = data["v(o1p)"] - data["v(o1n)"]

    def at(signal, t):
        return float(waves.sample(time, signal, t)[0])

    rows = []
    for k in range(reset_clocks, total - 1):
        u, y = clocks[k - reset_clocks]
        sampled = at(data["v(inp)"] - data["v(inn)"], fall[k] - 2e-9)
        reference = at(data["v(vrefp)"] - data["v(vrefn)"], rise[k + 1] - 2e-9)
        step = sampled - y * reference
        start = at(v1, fall[k] - 2e-9)
        settled = at(v1, rise[k + 1] - 2e-9)
        end_p2 = at(v1, fall[k] + HALF)
        end_p1 = at(v1, rise[k + 1] + HALF)
        held = at(v1, fall[k + 1] - 2e-9)
        rows.append((step, start, end_p2 - settled, end_p1 - held, settled - start - A1 * step, settled))
    return np.array(rows)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    clocks = walk()
    text, reset_clocks = deck(clocks)
    log = run_ngspice(text, "characterise")
    rows = measure(clocks, reset_clocks, folder)
    step, start, error_p2, error_p1, static, settled = rows.T

    report("points", len(rows))
    report("step_min_v", step.min())
    report("step_max_v", step.max())
    scale = np.maximum(np.abs(A1 * step), 0.05)
    report("worst_error_pct_of_step", 100.0 * max(np.max(np.abs(error_p2) / scale), np.max(np.abs(error_p1) / scale)))

    for label, error in (("p2", error_p2), ("p1", error_p1)):
        terms, residual = settling.fit(step, start, error, 3, 1)
        for (i, j), value in terms:
            report(f"fit_{label}_s{i}_v{j}", value)
        report(f"fit_{label}_residual_uv", 1e6 * residual)
        report(f"fit_{label}_peak_uv", 1e6 * np.max(np.abs(error)))

    # Static error against the ideal a1 step: gain compression shows in the powers of the settled output
    terms, residual = settling.fit(step, settled, static, 1, 3)
    for (i, j), value in terms:
        report(f"static_s{i}_o{j}", value)
    report("static_residual_uv", 1e6 * residual)
    report("cpu_s", cpu_seconds(log), 4)


if __name__ == "__main__":
    main()
