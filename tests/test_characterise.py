import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
from meas import waves  # noqa: E402

A1 = characterise.A1


# SCHEDULES

def test_schedule_stays_in_swing_and_covers_steps_and_starts():
    state, steps, starts = 0.0, set(), set()
    for u, decision in characterise.schedule():
        assert -1.0 <= u <= 1.0 and decision in (-1, 1)
        step = u - decision
        steps.add(round(step, 6))
        starts.add(min(characterise.STARTS, key=lambda s: abs(s - state)))
        state += A1 * step
        assert abs(state) <= characterise.SWING + 1e-9
    assert steps == {round(s, 6) for s in characterise.STEPS}
    assert starts == set(characterise.STARTS)


def test_decision_sign_follows_step():
    assert characterise.decision_for(1.9) == pytest.approx((0.9, -1))
    assert characterise.decision_for(-0.5) == pytest.approx((0.5, 1))


def test_quarter_schedule_makes_two_steps():
    steps = {round(u - y, 6) for u, y in characterise.quarter_schedule()}
    assert steps == {1.25, -0.75}


def test_deck_has_one_clock_per_entry_and_a_last_hold():
    clocks = characterise.schedule(5)
    text = characterise.deck(clocks)
    line = next(l for l in text.splitlines() if l.startswith("vclk"))
    levels = line.split("pwl(")[1].rstrip(")").split()[1::2]
    rises = sum(1 for a, b in zip(levels, levels[1:]) if a == "0" and b == "{vdd}")
    assert rises == characterise.RESET_CLOCKS + len(clocks) + 1
    assert "chgtol=1e-15" in text


# MEASUREMENT

def synthetic(folder, clocks, reset, tau, hold_error=0.0, flip=None, drop_p2=False, vdd=1.8):
    """Clock, P2, inputs and an int1 output that settles exponentially in phase 2 and holds in phase 1.

    hold_error is a step in phase 1 that decays with tau after the normal phase length.
    """
    half, long = characterise.HALF, characterise.LONG
    edges, t = [], 100e-9
    total = reset + len(clocks)
    for index in range(total + 1):
        high = half if index < reset else long
        edges.append((t, t + high, t + high + half))
        t += high + half
    time = np.arange(0.0, t + 100e-9, 0.5e-9)
    clk, p2, v1, diff = (np.zeros_like(time) for _ in range(4))
    state = 0.0
    for index, (rise, fall, end) in enumerate(edges):
        clk[(time >= rise) & (time < fall)] = vdd
        if index < total and not (drop_p2 and index == total - 1):
            p2[(time >= fall + 5e-9) & (time < end - 5e-9)] = vdd
        if index < reset or index >= total:
            continue
        u, decision = clocks[index - reset]
        diff[(time >= rise - 50e-9) & (time < fall + 100e-9)] = u
        used = -decision if flip == index - reset else decision
        target = state + A1 * (u - used)
        after = time >= fall
        v1[after] = target + (state - target) * np.exp(-(time[after] - fall) / tau)
        # phase-1 disturbance that has not settled at the normal phase length
        next_rise = edges[index + 1][0]
        later = time >= next_rise
        v1[later] += hold_error * (u - used) * np.exp(-(time[later] - next_rise) / tau)
        state = target
    columns = {"time": time, "v(clk)": clk, "v(p2)": p2, "v(o1p)": vdd / 2 + v1 / 2, "v(o1n)": vdd / 2 - v1 / 2,
               "v(inp)": vdd / 2 + diff / 2, "v(inn)": vdd / 2 - diff / 2,
               "v(vrefp)": np.full_like(time, vdd / 2 + 0.5), "v(vrefn)": np.full_like(time, vdd / 2 - 0.5)}
    names = list(columns)
    with open(folder / "characterise.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[n] for n in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_measure_known_steps_and_hold_error(tmp_path):
    clocks = [(0.9, -1), (-0.5, 1), (0.5, 1)]
    tau = 50e-9
    synthetic(tmp_path, clocks, 1, tau, hold_error=1e-3)
    step, start, held, normal, decision, feed = characterise.measure(clocks, 1, tmp_path).T
    assert step == pytest.approx([1.9, -1.5, -0.5], abs=1e-6)
    assert decision == pytest.approx([-1, 1, 1])
    assert feed == pytest.approx([-0.5 - 0.9, 0.5 + 0.5, 0.0 - 0.5], abs=1e-6)
    assert held - start == pytest.approx(A1 * step, abs=1e-6)
    # the phase-1 error left at the normal length has the sign of the step and decays with tau
    expected = 1e-3 * step * np.exp(-(characterise.HALF - characterise.V1_LEAD) / tau)
    assert normal - held == pytest.approx(expected, rel=0.05)


def test_measure_fails_on_a_flipped_decision(tmp_path):
    clocks = [(0.9, -1), (-0.5, 1), (0.5, 1)]
    synthetic(tmp_path, clocks, 1, 50e-9, flip=1)
    with pytest.raises(waves.WaveError, match="clock 2"):
        characterise.measure(clocks, 1, tmp_path)


def test_measure_fails_on_a_lost_p2_pulse(tmp_path):
    clocks = [(0.9, -1), (-0.5, 1)]
    synthetic(tmp_path, clocks, 1, 50e-9, drop_p2=True)
    with pytest.raises(waves.WaveError, match="P2 pulses"):
        characterise.measure(clocks, 1, tmp_path)


def test_measure_fails_on_a_wrong_clock_count(tmp_path):
    clocks = [(0.9, -1), (-0.5, 1)]
    synthetic(tmp_path, clocks, 1, 50e-9)
    with pytest.raises(waves.WaveError):
        characterise.measure(clocks + [(0.5, 1)], 1, tmp_path)


def test_measure_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "characterise.txt").write_text("time v(clk)\n0 x\n")
    with pytest.raises(waves.WaveError):
        characterise.measure([(1.0, -1)], 1, tmp_path)


# FITS

def gain_curve(gain=5000.0, cubic=2e-4):
    """A summing-node curve whose gain falls with the output."""
    return lambda v: -(np.asarray(v) / gain + cubic * np.asarray(v) ** 3)


def static_points(g, c1, c2, c3, c4, k, feedthrough=0.0):
    rng = np.random.default_rng(3)
    start = rng.uniform(-0.8, 0.8, 30)
    step = rng.choice(characterise.STEPS, 30)
    decision = -np.sign(step)
    feed = rng.uniform(-1.8, 1.8, 30)
    held = characterise.solve_static(start, step, decision, g, c1, c2, c3, c4, k, passes=30)
    return step, start, held + feedthrough * feed, decision, feed


def test_static_fit_recovers_known_coefficients():
    g = gain_curve()
    step, start, held, decision, feed = static_points(g, 1.78, 2.05, 2e-4, 6e-5, 3e-6, -4e-5)
    coefficients, residual, _, _ = characterise.fit_static(step, start, held, decision, feed, g)
    assert coefficients == pytest.approx((1.78, 2.05, 2e-4, 6e-5, 3e-6, -4e-5), rel=2e-3, abs=1e-8)
    # the feedthrough rides on the held value that g reads, a few nV of misfit
    assert residual < 5e-8


def test_static_fit_keeps_a1_error_out_of_c1_and_c2():
    # an a1 off by 1e-3 lands in c3, not in a bent c1 and c2
    g = gain_curve()
    step, start, held, decision, feed = static_points(g, 1.0, 1.27, A1 * 1e-3, 0.0, 0.0)
    (c1, c2, c3, c4, _, _), _, _, _ = characterise.fit_static(step, start, held, decision, feed, g)
    assert c2 - c1 == pytest.approx(0.27, rel=1e-3)
    assert c3 == pytest.approx(A1 * 1e-3, rel=1e-3)
    assert c4 == pytest.approx(0.0, abs=1e-9)


def test_static_fit_needs_enough_clocks():
    g = gain_curve()
    with pytest.raises(ValueError):
        characterise.fit_static(np.array([1.0, -1.0]), np.zeros(2), np.zeros(2), np.ones(2), np.zeros(2), g)


def test_dynamic_fit_odd_terms():
    rng = np.random.default_rng(5)
    start = rng.uniform(-0.8, 0.8, 40)
    step = rng.choice(characterise.STEPS, 40)
    error = 2e-6 * step - 1e-6 * step * start ** 2 + 3e-7 * step ** 3 * start
    terms, residual, _ = characterise.fit_dynamic(step, start, error)
    assert terms[(1, 0)] == pytest.approx(2e-6, rel=1e-6)
    assert terms[(1, 2)] == pytest.approx(-1e-6, rel=1e-6)
    assert terms[(3, 1)] == pytest.approx(3e-7, rel=1e-6)
    assert terms[(3, 0)] == pytest.approx(0.0, abs=1e-12)
    assert residual < 1e-12


def test_curve_fit_needs_the_whole_swing():
    output = np.linspace(-0.9, 0.9, 101)
    with pytest.raises(ValueError, match="reaches only"):
        characterise.fit_curve(output, -output / 5000)
    output = np.linspace(-1.3, 1.3, 201)
    coefficients, residual = characterise.fit_curve(output, gain_curve()(output))
    assert coefficients[1] == pytest.approx(-1 / 5000, rel=1e-6)
    assert coefficients[3] == pytest.approx(-2e-4, rel=1e-6)
    assert residual < 1e-12


def test_dc_gain_of_a_known_curve():
    output = np.linspace(-1.3, 1.3, 261)
    assert characterise.dc_gain(output, gain_curve(2000.0)(output)) == pytest.approx(2000.0, rel=1e-3)


def test_noise_params_from_inband_figures():
    white, flicker = characterise.noise_params({"thermal_uv": 3.0, "sampled_uv": 4.0, "flicker_uv": 6.0})
    assert white == pytest.approx(25e-12 * characterise.OSR)
    assert flicker * np.log(4000 / 16) == pytest.approx(36e-12)


def write_sweep(path, gate, output):
    with open(path, "w") as handle:
        handle.write("v-sweep in1 out1\n")
        for x, y in zip(gate, output):
            handle.write(f"{x:.9e} {x:.9e} {y:.9e}\n")


def test_static_sweeps_read_in_output_order(tmp_path):
    gate = np.linspace(0, 3e-4, 31)
    write_sweep(tmp_path / "up.txt", gate, -5000 * gate)
    write_sweep(tmp_path / "down.txt", -gate, 5000 * gate)
    output, read_gate = characterise.read_static(tmp_path, ["up.txt", "down.txt"], "in1", "out1")
    assert np.all(np.diff(output) >= 0)
    assert read_gate == pytest.approx(-output / 5000)


def test_static_sweep_garbled_or_missing_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("v-sweep in1 out1\n0 0 x\n")
    with pytest.raises(waves.WaveError):
        characterise.read_static(tmp_path, ["bad.txt"], "in1", "out1")
    with pytest.raises(waves.WaveError):
        characterise.read_static(tmp_path, ["none.txt"], "in1", "out1")
    write_sweep(tmp_path / "other.txt", np.linspace(0, 1e-4, 20), np.linspace(0, 1, 20))
    with pytest.raises(waves.WaveError):
        characterise.read_static(tmp_path, ["other.txt"], "in2", "out2")


def test_static_fit_of_a_dc_input_keeps_c4_and_feedthrough_out():
    # with a DC input the step fixes the decision, so the DAC term rides in c3 and k
    g = gain_curve()
    rng = np.random.default_rng(7)
    start = rng.uniform(-0.3, 0.3, 16)
    decision = rng.choice([-1.0, 1.0], 16)
    step = 0.25 - decision
    held = characterise.solve_static(start, step, decision, g, 1.8, 2.07, 1e-4, 5e-6, 2e-6, passes=30)
    coefficients, residual, _, fit = characterise.fit_static(step, start, held, decision, np.zeros(16), g,
                                                             full=False)
    assert coefficients[3] == 0.0 and coefficients[5] == 0.0
    assert np.all(np.abs(coefficients) < 10)
    assert residual < 1e-9
    predicted = characterise.solve_static(start, step, decision, g, *coefficients[:5], passes=30)
    assert predicted == pytest.approx(held, abs=1e-9)
