import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from meas import loop  # noqa: E402
from records import loop as reference_loop  # noqa: E402


def test_matches_a_loop_written_apart():
    inputs = np.random.default_rng(7).uniform(-0.8, 0.8, 2000)
    assert np.array_equal(loop.decisions(inputs), reference_loop(inputs)[0])


@pytest.mark.parametrize("level", [-0.6, -0.25, 0.1, 0.5])
def test_dc_mean(level):
    assert loop.decisions(np.full(4096, level)).mean() == pytest.approx(level, abs=4 / 4096)


def test_reference_scales_the_mean():
    assert loop.decisions(np.full(4096, 0.25), vref=0.5).mean() == pytest.approx(0.5, abs=4 / 4096)


@pytest.mark.parametrize("inputs", [[], [[0.1, 0.2]], [0.1, np.nan, 0.2]])
def test_bad_input_fails(inputs):
    with pytest.raises(ValueError):
        loop.decisions(inputs)
