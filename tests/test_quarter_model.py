import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
import mean  # noqa: E402
import quarter  # noqa: E402
from records import modulator, write  # noqa: E402


def test_v1_rms_of_a_known_offset():
    measured = np.linspace(-0.5, 0.5, 256)
    assert quarter.v1_rms_uv(measured + 10e-6, measured) == pytest.approx(10.0, rel=1e-6)
    assert quarter.v1_rms_uv(measured - 20e-6, measured) == pytest.approx(20.0, rel=1e-6)


def test_v1_rms_needs_paired_states():
    with pytest.raises(ValueError):
        quarter.v1_rms_uv(np.zeros(3), np.zeros(4))
    with pytest.raises(ValueError):
        quarter.v1_rms_uv([], [])


def test_replay_pairs_follow_the_window(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "modulator.txt", modulator(301, 10, lambda t: np.full_like(t, 0.25))[0])
    data = common.load("modulator.txt", mean.COLUMNS)
    start, steps, decisions, following = quarter.replay_pairs(data)
    assert steps == pytest.approx(0.25 - decisions)
    assert start.size == steps.size == following.size == mean.WINDOW
    # the synthetic loop is ideal, so each next state is the start plus a1 times the step
    assert following == pytest.approx(start + common.A1 * steps, abs=1e-6)
    assert set(np.round(steps, 6)) <= {1.25, -0.75}
    # the next state is the following clock's start, not the same clock's
    assert following[:-1] == pytest.approx(start[1:])
