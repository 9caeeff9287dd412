import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import bitmean, waves  # noqa: E402


def test_dac_decisions_from_steps():
    # steps a1 (u - y) for y = +1, -1, -1, +1 at u = 0.2, -0.4, 0, 0.6
    inputs = np.array([0.2, -0.4, 0.0, 0.6])
    v1 = np.concatenate(([0.1], 0.1 + np.cumsum(0.25 * (inputs - np.array([1, -1, -1, 1])))))
    used, margin = bitmean.dac_decisions(v1, inputs, 0.25, 1.0)
    assert list(used) == [1, -1, -1, 1]
    assert margin == pytest.approx(0.25, abs=1e-12)


def test_dac_margin_is_the_smallest_in_both_orders():
    for steps, smallest in (([-0.15, 0.2], 0.15), ([0.2, -0.15], 0.15), ([-0.3, 0.05], 0.05), ([0.05, -0.3], 0.05)):
        v1 = np.concatenate(([0.0], np.cumsum(steps)))
        used, margin = bitmean.dac_decisions(v1, np.zeros(2), 0.25, 1.0)
        assert list(used) == [1 if step < 0 else -1 for step in steps]
        assert margin == pytest.approx(smallest, abs=1e-12)


def test_dac_decisions_reject_bad_shapes():
    with pytest.raises(ValueError):
        bitmean.dac_decisions([0.0, 0.1, 0.2], [0.0], 0.25, 1.0)
    with pytest.raises(ValueError):
        bitmean.dac_decisions([0.0], [], 0.25, 1.0)


def clock(time, period=10.0, width=5.0, delay=0.0, skip=(), start=0):
    phase = np.mod(time - delay, period)
    index = np.floor((time - delay) / period)
    high = (phase > 0.5) & (phase < width) & (index >= start) & ~np.isin(index, skip)
    return np.where(high, 1.0, 0.0)


def test_gated_pulses():
    time = np.arange(0.0, 200.0, 0.25)
    clk = clock(time)
    assert waves.gated_pulses(time, clk, clock(time, delay=0.5, start=3), 0.5) == (0, 0)
    assert waves.gated_pulses(time, clk, clock(time, delay=0.5, start=3, skip=[7]), 0.5) == (1, 0)
    assert waves.gated_pulses(time, clk, clock(time, delay=0.5, start=3, skip=[7, 12]), 0.5) == (2, 0)
    glitch = np.where((time > 77) & (time < 78), 1.0, 0.0)
    assert waves.gated_pulses(time, clk, np.maximum(clock(time, delay=0.5, start=3), glitch), 0.5) == (0, 1)
    assert waves.gated_pulses(time, clk, np.maximum(clock(time, delay=0.5, start=3, skip=[12]), glitch),
                              0.5) == (1, 1)
    with pytest.raises(waves.WaveError):
        waves.gated_pulses(time, clk, np.zeros_like(time), 0.5)


def test_edges():
    time = np.arange(0.0, 10.0, 0.5)
    level = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert waves.edges(time, level, 0.5) == 2
    assert waves.edges(time, np.where(time > 2, 1.0, 0.0), 0.5) == 1
    assert waves.edges(time, np.zeros_like(time), 0.5) == 0
