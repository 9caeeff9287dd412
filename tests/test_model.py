import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import run  # noqa: E402
from meas import spectrum  # noqa: E402

FS = 1.024e6
RESET_STEPS = 4    # int1 integrates at the 5th to 8th GCLK rise, before VALID


def plain_loop(inputs, first_fall, settle, clocks):
    """v1 += a1 (u - y), v2 += a2 v1 - b2 y, y = sign(v2), from reset; the decisions read at CLK falls.

    inputs[n] is the input sampled at CLK fall n of the run. The decision read at
    fall n was made at the rise before it, from the input of fall n - 1.
    """
    v1 = v2 = 0.0
    y = -1.0
    decisions = []
    for n in range(first_fall - RESET_STEPS, first_fall + settle + clocks - 1):
        v1, v2 = v1 + 0.25 * (inputs[n] - y), v2 + 0.5 * v1 - 0.25 * y
        y = 1.0 if v2 > 0 else -1.0
        if n + 1 >= first_fall + settle:
            decisions.append(1 if y > 0 else 0)
    return np.array(decisions)


def tone(amplitude, frequency, count):
    return amplitude * np.sin(6.283185307179586 * frequency * np.arange(count) / FS)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run.write_params(run.ideal_params(), tmp_path_factory.mktemp("params") / "ideal.txt")


@pytest.fixture(scope="module")
def ideal_sweep(ideal, tmp_path_factory):
    return run.sweep(ideal, [-12.0, -3.0, -2.0, -1.0], tmp_path_factory.mktemp("sweep"), seed=1)


def with_changes(tmp_path, name, **changes):
    params = run.ideal_params()
    params.update(changes)
    return run.write_params(params, tmp_path / name)


# IDEAL LOOP AGAINST THE DIFFERENCE EQUATIONS

@pytest.mark.parametrize("vin", [0.3, -0.61])
def test_dc_decisions_bit_exact(ideal, tmp_path, vin):
    bits, state = run.simulate(ideal, tmp_path, 1, clocks=400, settle=0, offset=vin)
    first = int(state["first_fall"])
    expected = plain_loop(np.full(first + 400, vin), first, 0, 400)
    assert np.array_equal(bits, expected)


def test_tone_against_difference_equations(ideal_sweep):
    for point in (ideal_sweep[0], ideal_sweep[1], ideal_sweep[3]):
        bits = spectrum.read_bitstream(point["bitstream"])
        state = run.read_state(Path(point["bitstream"]).with_suffix(".state"))
        first, clocks = int(state["first_fall"]), bits.size
        frequency = point["cycles"] * FS / clocks
        amplitude = 10 ** (point["amplitude_dbfs"] / 20)
        expected = plain_loop(tone(amplitude, frequency, first + 1024 + clocks), first, 1024, clocks)
        reference = spectrum.analyse(2.0 * expected - 1.0, point["cycles"], FS)
        assert point["sndr_db"] == pytest.approx(reference["sndr_db"], abs=0.5)
        assert np.mean(2.0 * expected - 1.0 == bits) > 0.99


def test_ideal_peak_sndr(ideal_sweep):
    # quantisation alone, MOD2 at OSR 128: the budget's 85.5 dB
    peak = max(point["sndr_db"] for point in ideal_sweep if point["amplitude_dbfs"] >= -3.0)
    assert 82.0 < peak < 90.0
    for point in ideal_sweep:
        assert point["signal_dbfs"] == pytest.approx(point["amplitude_dbfs"], abs=0.05)


def test_corrected_mean_is_exact(ideal, tmp_path):
    assert run.dc_mean(ideal, 0.25, tmp_path, 1) == pytest.approx(0.25, abs=1e-12)
    assert run.dc_mean(ideal, -0.4, tmp_path, 1, settle=10, window=100) == pytest.approx(-0.4, abs=1e-12)


# INT1 STEP

def python_step(params, v_start, step):
    def g(v):
        return sum(params[f"g{i}"] * v ** i for i in range(10))

    decision = -1.0 if step > 0 else 1.0
    fixed = (v_start + (params["a1"] + params["c3"]) * step + params["c4"] * decision - params["c1"] * g(v_start)
             + params["k"])
    v_end = fixed
    for _ in range(50):
        v_end = fixed + params["c2"] * g(v_end)
    dynamic = sum(params[f"d{i}{j}"] * step ** i * v_start ** j for i in (1, 3) for j in range(3))
    return v_end + dynamic


def test_replay_matches_the_fit(tmp_path):
    # unequal coefficients everywhere, so a swapped term or order shows
    changes = {"g0": 3e-4, "g1": -3e-4, "g2": 2e-4, "g3": -1e-3, "g5": -2e-3, "g9": -1e-3,
               "c1": 1.78, "c2": 2.03, "c3": -2e-4, "c4": 7e-5, "k": 5e-6,
               "d10": 1e-5, "d11": -2e-5, "d12": 3e-5, "d30": -4e-6, "d31": 5e-6, "d32": -6e-6}
    path = with_changes(tmp_path, "fit.txt", **changes)
    params = run.read_params(path)
    pairs = [(start, step) for start in (-0.8, -0.1, 0.45, 0.8) for step in (-1.9, -0.75, 0.5, 1.25, 1.9)
             if abs(start + 0.25 * step) < 1.0]
    got = run.replay(path, [(start, step, -1.0 if step > 0 else 1.0) for start, step in pairs],
                     tmp_path / "replay")
    expected = [python_step(params, start, step) for start, step in pairs]
    assert got == pytest.approx(expected, abs=2e-9)
    ideal_step = np.array([start + 0.25 * step for start, step in pairs])
    assert np.max(np.abs(got - ideal_step)) > 1e-4


def test_unsettled_step_fails(tmp_path):
    path = with_changes(tmp_path, "runaway.txt", g1=3.0, c2=1.0)
    with pytest.raises(run.ModelError):
        run.replay(path, [(0.1, 0.5, -1.0)], tmp_path / "replay")


# NOISE

def test_noise_source(tmp_path):
    path = with_changes(tmp_path, "flicker.txt", ota1_flicker=1e-12)
    draws, flicker = run.noise_draws(path, 2 ** 17, tmp_path / "draws", seed=3)

    # Gaussian draws of unit variance, not the integers of $dist_normal
    assert abs(np.mean(draws)) < 0.02
    assert np.var(draws) == pytest.approx(1.0, rel=0.03)
    assert np.mean(draws != np.round(draws)) > 0.999
    assert np.mean(np.abs(draws) > 3.0) == pytest.approx(2.7e-3, rel=0.3)

    window = np.hanning(flicker.size)
    power = 2 * np.abs(np.fft.rfft((flicker - flicker.mean()) * window)) ** 2 / (FS * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(flicker.size, 1 / FS)
    band = (frequency >= 8) & (frequency <= 4000)
    slope = np.polyfit(np.log(frequency[band]), np.log(power[band]), 1)[0]
    assert slope == pytest.approx(-1.0, abs=0.1)
    level = np.mean(power[band] * frequency[band]) / 1e-12
    assert abs(10 * np.log10(level)) < 1.0


def test_seed_repeats(tmp_path):
    path = with_changes(tmp_path, "flicker.txt", ota1_flicker=1e-12)
    first, _ = run.noise_draws(path, 500, tmp_path / "a", seed=5)
    again, _ = run.noise_draws(path, 500, tmp_path / "b", seed=5)
    other, _ = run.noise_draws(path, 500, tmp_path / "c", seed=6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_input_noise_sets_the_floor(tmp_path):
    # white noise at the input: in-band power var/OSR, whether it is kT/C or OTA1's sampled thermal part
    variance = 1.28e-6
    clocks, cycles = 65536, 31
    # the noise under the tone and harmonics is filled in and DC left out: 250 of the 256 bins of the band
    expected = 10 * np.log10(0.5 * 10 ** (-6 / 10) / (variance / 128 * 250 / 256))
    for changes in ({"ktc1_var": variance}, {"ktc1_var": variance / 4, "ota1_thermal_var": 3 * variance / 4}):
        path = with_changes(tmp_path, "noisy.txt", **changes)
        point = run.sweep(path, [-6.0], tmp_path / "sweep", seed=2, clocks=clocks)[0]
        assert point["cycles"] == cycles
        assert point["snr_db"] == pytest.approx(expected, abs=1.0)


# PARAMETER FILE

def test_params_round_trip(tmp_path):
    params = run.ideal_params()
    params["g3"] = -1.234567890123e-3
    path = run.write_params(params, tmp_path / "params.txt")
    assert run.read_params(path) == params
    with pytest.raises(ValueError):
        run.write_params({key: value for key, value in params.items() if key != "k"}, tmp_path / "short.txt")
    with pytest.raises(ValueError):
        run.write_params({**params, "gain": 1.0}, tmp_path / "extra.txt")
    with pytest.raises(ValueError):
        run.write_params({**params, "c1": float("nan")}, tmp_path / "nan.txt")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("k 0.0\n", ""),
    lambda text: text + "int3_leak 0.0\n",
    lambda text: text.replace("c2 0.0", "c2 0.0x"),
    lambda text: text.replace("c2 0.0", "c2 zero"),
    lambda text: text.replace("c2 0.0", "c2"),
    lambda text: text.replace("c2 0.0", "c2 nan"),
    lambda text: text + "a2 0.5\n",
], ids=["missing", "unknown", "trailing", "word", "no_value", "nan", "repeat"])
def test_bad_params_fail(ideal, tmp_path, edit):
    path = tmp_path / "bad.txt"
    text = Path(ideal).read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    with pytest.raises(run.ModelError):
        run.simulate(path, tmp_path / "run", 1, clocks=16, settle=0)
    with pytest.raises(ValueError):
        run.read_params(path)


def test_comments_and_blank_lines(ideal, tmp_path):
    path = tmp_path / "commented.txt"
    text = Path(ideal).read_text().replace("c2 0.0", "c2 0.0   # settled gain")
    path.write_text("# model parameters\n\n" + text)
    bits, _ = run.simulate(path, tmp_path / "run", 1, clocks=16, settle=0)
    assert bits.size == 16
    assert run.read_params(path) == run.ideal_params()
