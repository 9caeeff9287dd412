import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
from meas import waves  # noqa: E402


def test_walk_covers_every_pair_within_swing():
    clocks = characterise.walk()
    state, seen = 0.0, set()
    for u, decision in clocks:
        assert -1.0 <= u <= 1.0 and decision in (-1, 1)
        step = u - decision
        seen.add((round(state, 6), round(step, 6)))
        state += characterise.A1 * step
        assert abs(state) <= characterise.SWING + 1e-9
    for step in characterise.STEPS:
        for start in characterise.STARTS:
            if abs(start + characterise.A1 * step) <= characterise.SWING:
                assert (start, step) in seen


def test_deck_has_one_clock_per_entry():
    clocks = characterise.walk()[:5]
    text, reset = characterise.deck(clocks)
    line = next(l for l in text.splitlines() if l.startswith("vclk"))
    levels = line.split("pwl(")[1].rstrip(")").split()[1::2]
    rises = sum(1 for a, b in zip(levels, levels[1:]) if a == "0" and b == "{vdd}")
    assert rises == reset + len(clocks)


def synthetic(folder, clocks, reset, tau, vdd=1.8):
    """Clock, inputs and an int1 output that settles exponentially in phase 2."""
    half, long = characterise.HALF, characterise.LONG
    edges, t = [], 100e-9
    for index in range(reset + len(clocks)):
        phase = half if index < reset else long
        edges.append((t, t + phase))
        t += 2 * phase
    time = np.arange(0.0, t + 100e-9, 0.5e-9)
    clk = np.zeros_like(time)
    v1 = np.zeros_like(time)
    diff = np.zeros_like(time)
    state = 0.0
    for index, (rise, fall) in enumerate(edges):
        clk[(time >= rise) & (time < fall)] = vdd
        if index < reset:
            continue
        u, decision = clocks[index - reset]
        diff[(time >= rise - 50e-9) & (time < fall + 100e-9)] = u
        target = state + characterise.A1 * (u - decision)
        after = time >= fall
        v1[after] = target + (state - target) * np.exp(-(time[after] - fall) / tau)
        state = target
    columns = {"time": time, "v(clk)": clk, "v(o1p)": vdd / 2 + v1 / 2, "v(o1n)": vdd / 2 - v1 / 2,
               "v(inp)": vdd / 2 + diff / 2, "v(inn)": vdd / 2 - diff / 2,
               "v(vrefp)": np.full_like(time, vdd / 2 + 0.5), "v(vrefn)": np.full_like(time, vdd / 2 - 0.5)}
    names = list(columns)
    with open(folder / "characterise.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[n] for n in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_measure_known_settling(tmp_path):
    clocks = [(1.0, -1), (-1.0, 1), (0.5, 1)]
    tau = 50e-9
    synthetic(tmp_path, clocks, 1, tau)
    rows = characterise.measure(clocks, 1, tmp_path)
    step, start, error_p2, error_p1, static, settled = rows.T
    assert step == pytest.approx([2.0, -2.0], abs=1e-6)
    expected = -characterise.A1 * step * np.exp(-characterise.HALF / tau)
    assert error_p2 == pytest.approx(expected, rel=0.02)
    assert np.all(np.sign(error_p2) == -np.sign(step))
    assert error_p1 == pytest.approx(0.0, abs=1e-9)
    assert static == pytest.approx(0.0, abs=1e-6)


def test_measure_rejects_wrong_clock_count(tmp_path):
    clocks = [(1.0, -1), (-1.0, 1)]
    synthetic(tmp_path, clocks, 1, 50e-9)
    with pytest.raises(SystemExit):
        characterise.measure(clocks + [(0.5, 1)], 1, tmp_path)


def test_measure_rejects_garbled_file(tmp_path):
    (tmp_path / "characterise.txt").write_text("time v(clk)\n0 x\n")
    with pytest.raises(waves.WaveError):
        characterise.measure([(1.0, -1)], 1, tmp_path)
