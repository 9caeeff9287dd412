import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas.spread import SpreadError, chi_square_quantile, spread  # noqa: E402
import mismatch  # noqa: E402


# CHI-SQUARE QUANTILES AGAINST TABLES
@pytest.mark.parametrize("freedom, quantile", [(5, 0.8312), (29, 16.047), (1, 0.000982)])
def test_lower_quantile(freedom, quantile):
    assert chi_square_quantile(0.025, freedom) == pytest.approx(quantile, rel=2e-3)


def test_upper_quantile():
    assert chi_square_quantile(0.975, 5) == pytest.approx(12.833, rel=1e-3)


# SPREAD OF KNOWN SAMPLES
def test_known_spread():
    values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    figures = spread(values)
    sigma = math.sqrt(3.5)
    assert figures["mean"] == pytest.approx(3.5)
    assert figures["sigma"] == pytest.approx(sigma)
    assert figures["high_3sigma"] == pytest.approx(3.5 + 3 * sigma)
    assert figures["low_3sigma"] == pytest.approx(3.5 - 3 * sigma)
    assert figures["sigma_bound"] / figures["sigma"] == pytest.approx(2.45, rel=5e-3)
    assert (figures["least"], figures["greatest"]) == (1.0, 6.0)


def test_order_does_not_matter():
    values = [0.3, -0.2, 0.1, 0.5, -0.4]
    assert spread(values) == spread(values[::-1])


def test_thirty_sample_bound():
    values = np.random.default_rng(3).normal(0.1, 0.2, 30)
    figures = spread(values)
    assert figures["sigma_bound"] / figures["sigma"] == pytest.approx(1.344, rel=5e-3)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 2.0], []])
def test_bad_samples_fail(values):
    with pytest.raises(SpreadError):
        spread(values)


# SAMPLE FOLDERS
def write_run(folder, name, error, lost=0, log="post.log"):
    run = folder / name
    run.mkdir()
    (run / log).write_text(f"plain_mean = 0.25\nerror_pct = {error}\ndac_disagreements = {lost}\n")


def test_groups_by_corner_in_sample_order(tmp_path):
    write_run(tmp_path, "tt_sample_10", 0.3)
    write_run(tmp_path, "tt_sample_2", 0.2)
    write_run(tmp_path, "ss_cold_sample_1", -0.1, lost=1, log="command.log")
    write_run(tmp_path, "tt", 0.9)
    corners = mismatch.samples_by_corner(tmp_path, "error_pct")
    assert corners == {"tt": [(0.2, 0.0), (0.3, 0.0)], "ss_cold": [(-0.1, 1.0)]}


@pytest.mark.parametrize("text", [
    "error_pct = abc\ndac_disagreements = 0\n",
    "dac_disagreements = 0\n",
    "error_pct = 0.1\nerror_pct = 0.2\ndac_disagreements = 0\n",
    "error_pct = 0.1\n",
])
def test_garbled_output_fails(tmp_path, text):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "post.log").write_text(text)
    with pytest.raises(SpreadError):
        mismatch.samples_by_corner(tmp_path, "error_pct")


def test_sample_without_output_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(SpreadError):
        mismatch.samples_by_corner(tmp_path, "error_pct")


def test_no_sample_fails(tmp_path):
    write_run(tmp_path, "tt", 0.1)
    with pytest.raises(SpreadError):
        mismatch.samples_by_corner(tmp_path, "error_pct")


def test_wrong_sample_count_fails(tmp_path, capsys):
    for index, error in enumerate([0.1, 0.2, 0.3], start=1):
        write_run(tmp_path, f"tt_sample_{index}", error, lost=int(index == 2))
    with pytest.raises(SpreadError):
        mismatch.main(tmp_path, "error_pct", 30)
    mismatch.main(tmp_path, "error_pct", 3)
    out = capsys.readouterr().out
    assert "mean +0.2000" in out and "lost a decision: 2" in out
