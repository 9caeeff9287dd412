import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import bitmean, decimate, settling, waves  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ideal_mod2(u, count, a1=0.25, a2=0.5, b2=0.25, vref=1.0):
    """Boser-Wooley loop with two delaying integrators; returns bits and v1 per clock."""
    u = np.broadcast_to(np.asarray(u, dtype=float), (count,))
    v1 = v2 = 0.0
    bits, states = [], [v1]
    for k in range(count):
        y = 1.0 if v2 > 0 else -1.0
        bits.append(1 if y > 0 else 0)
        v2 = v2 + a2 * v1 - b2 * y * vref
        v1 = v1 + a1 * (u[k] - y * vref)
        states.append(v1)
    return np.array(bits), np.array(states)


# WAVEFORMS

def test_read_and_cross():
    columns = waves.read_wrdata(CASES / "wave_ok.txt", ["time", "v(clk)", "v(o1p)"])
    rise = waves.crossings(columns["time"], columns["v(clk)"], 0.9, "rise")
    fall = waves.crossings(columns["time"], columns["v(clk)"], 0.9, "fall")
    assert list(rise) == pytest.approx([1.0e-9])
    assert list(fall) == pytest.approx([3.0e-9])
    assert waves.sample(columns["time"], columns["v(o1p)"], 2.5e-9)[0] == pytest.approx(0.925)


def test_rise_and_fall_differ():
    time = np.linspace(0, 10, 101)
    clock = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert waves.crossings(time, clock, 0.5, "rise")[0] == pytest.approx(2.05, abs=0.06)
    assert waves.crossings(time, clock, 0.5, "fall")[0] == pytest.approx(6.0, abs=0.06)
    with pytest.raises(ValueError):
        waves.crossings(time, clock, 0.5, "both")


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "wave_garbled.txt", ["time", "v(clk)"])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "wave_short_row.txt", ["time", "v(clk)"])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "wave_ok.txt", ["time", "v(dout)"])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "absent.txt", ["time"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(empty, ["time"])


def test_sample_outside_record_fails():
    with pytest.raises(waves.WaveError):
        waves.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


# CORRECTED MEAN

@pytest.mark.parametrize("u", [0.25, -0.25, 0.6])
def test_corrected_mean_exact_on_ideal_loop(u):
    bits, v1 = ideal_mod2(u, 288)
    window = slice(32, 288)
    mean = bitmean.corrected_mean(bits[window], v1[32], v1[288], 0.25, 1.0)
    assert mean == pytest.approx(u, abs=1e-12)
    assert bitmean.error_pct(mean, u, 1.0) == pytest.approx(0.0, abs=1e-9)


def test_correction_has_weight_and_sign():
    bits, v1 = ideal_mod2(0.2371, 288)
    plain = np.mean(2.0 * bits[32:288] - 1.0)
    step = (v1[288] - v1[32]) / (256 * 0.25)
    assert abs(step) > 1e-4
    assert plain + step == pytest.approx(0.2371, abs=1e-12)
    assert abs(plain - step - 0.2371) > 1e-4
    assert abs(plain + 2 * step - 0.2371) > 1e-4


def test_error_pct_scale():
    assert bitmean.error_pct(0.26, 0.25, 1.0) == pytest.approx(1.0)
    assert bitmean.error_pct(0.24, 0.25, 1.0) == pytest.approx(-1.0)


def test_bad_decisions_fail():
    with pytest.raises(ValueError):
        bitmean.corrected_mean([], 0.0, 0.0, 0.25, 1.0)
    with pytest.raises(ValueError):
        bitmean.corrected_mean([0, 1, 2], 0.0, 0.0, 0.25, 1.0)
    with pytest.raises(ValueError):
        bitmean.decisions([0.0, 1.8, 0.9], 0.9)
    assert list(bitmean.decisions([0.01, 1.79], 0.9)) == [0, 1]


# DECIMATION AND SINE FIT

def test_sinc3_unity_dc_and_length():
    out, ends = decimate.sinc3(np.full(640, 0.3), 32)
    assert out == pytest.approx(0.3)
    assert ends[0] == 93
    assert np.all(np.diff(ends) == 32)
    with pytest.raises(ValueError):
        decimate.sinc3(np.ones(50), 32)


def test_sine_fit_amplitude_and_sinad():
    rng = np.random.default_rng(7)
    index = np.arange(4096)
    noise = rng.normal(0.0, 1e-3, index.size)
    signal = 0.1 + 0.5 * np.sin(2 * np.pi * 0.01 * index + 0.3)
    amplitude, offset, residual = decimate.sine_fit(signal + noise, 0.01)
    assert amplitude == pytest.approx(0.5, rel=1e-3)
    assert offset == pytest.approx(0.1, abs=1e-4)
    expected = 10 * np.log10(0.125 / 1e-6)
    assert decimate.sinad_db(amplitude, residual) == pytest.approx(expected, abs=0.2)


def test_sine_fit_rejects_short_and_exact():
    with pytest.raises(ValueError):
        decimate.sine_fit([1.0, 2.0], 0.1)
    amplitude, _, residual = decimate.sine_fit(np.sin(2 * np.pi * 0.05 * np.arange(64)), 0.05)
    with pytest.raises(ValueError):
        decimate.sinad_db(amplitude, np.zeros(4))


def test_tone_chain_on_ideal_loop():
    clocks = 32 + 96 + 512
    time = np.arange(clocks)
    u = 0.5 * np.sin(2 * np.pi * time / 512)
    bits, _ = ideal_mod2(u, clocks)
    stream = 2.0 * bits[32:] - 1.0
    out, ends = decimate.sinc3(stream, 32)
    ends = ends + 32
    keep = ends >= 32 + 96
    amplitude, _, residual = decimate.sine_fit(out[keep], 1.0 / 512, ends[keep] - 46.5)
    assert amplitude == pytest.approx(0.5, rel=0.02)
    assert decimate.sinad_db(amplitude, residual) > 50


# SETTLING ERROR

def test_step_error_sign_and_scale():
    assert settling.step_error_pct(0.4995, 0.5, 0.0) == pytest.approx(-0.1)
    assert settling.step_error_pct(-0.4995, -0.5, 0.0) == pytest.approx(-0.1)
    assert settling.step_error_pct(0.501, 0.5, 0.0) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        settling.step_error_pct(0.5, 0.5, 0.5)


def test_worst_in_both_orders():
    assert settling.worst([0.05, -0.08]) == pytest.approx(-0.08)
    assert settling.worst([-0.08, 0.05]) == pytest.approx(-0.08)
    assert settling.worst([0.03, 0.02]) == pytest.approx(0.03)
    assert settling.worst([0.02, 0.03]) == pytest.approx(0.03)
    with pytest.raises(ValueError):
        settling.worst([])


def test_fit_recovers_polynomial():
    step = np.linspace(-2, 2, 17)
    start = np.tile([-0.5, 0.0, 0.5], 6)[:17]
    error = 0.001 - 0.002 * step + 0.0005 * step ** 3 + 0.0003 * step * start
    terms, residual = settling.fit(step, start, error, 3, 1)
    values = dict(terms)
    assert values[(1, 0)] == pytest.approx(-0.002, abs=1e-12)
    assert values[(3, 0)] == pytest.approx(0.0005, abs=1e-12)
    assert values[(1, 1)] == pytest.approx(0.0003, abs=1e-12)
    assert residual < 1e-12
    assert settling.evaluate(terms, 1.0, 0.5) == pytest.approx(0.001 - 0.002 + 0.0005 + 0.00015)
    with pytest.raises(ValueError):
        settling.fit(step[:3], start[:3], error[:3], 3)
