import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import datavalid  # noqa: E402
import mean  # noqa: E402
import tone  # noqa: E402
from meas import decimate, waves  # noqa: E402
from records import PERIOD, RAMP, START, clock_edges, crossing, loop, modulator  # noqa: E402

VALID = 10
MEAN_CLOCKS = VALID + mean.SETTLE + mean.WINDOW + 3
TONE_CLOCKS = VALID + tone.SETTLE + tone.FILL + tone.PERIOD + 3


def dc(level):
    return lambda t: np.full_like(t, level)


def sine(t):
    return 0.5 * np.sin(2 * np.pi * 2e3 * t)


def clean(figures, clocks):
    assert figures["dac_disagreements"] == 0
    assert figures["disagreement_clocks"] == []
    assert figures["dac_margin_v"] == pytest.approx(0.25, abs=1e-6)
    assert figures["clocks_checked"] == clocks
    assert figures["decision_sign_errors"] == 0
    assert figures["decision_sign_clocks"] == []
    assert 0.5 * clocks < figures["decision_sign_checked"] <= clocks
    assert figures["gclk_lost"] == 0
    assert figures["gclk_extra"] == 0
    assert figures["valid_edges"] == 1


# MEAN

def test_mean_exact_on_ideal_loop():
    data, decisions = modulator(MEAN_CLOCKS, VALID, dc(0.25))
    figures = mean.measure(data)
    window = decisions[VALID + mean.SETTLE:VALID + mean.SETTLE + mean.WINDOW]
    assert figures["plain_mean"] == pytest.approx(window.mean(), abs=1e-12)
    assert figures["corrected_mean"] == pytest.approx(0.25, abs=1e-8)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-6)
    clean(figures, mean.SETTLE + mean.WINDOW)


def test_mean_error_sign_and_window():
    # The decisions differ at both ends of the window and of its neighbours, so a window one clock off
    # either way moves the mean by 2/256.
    u = 0.2378
    data, decisions = modulator(MEAN_CLOCKS, VALID, dc(u))
    first, last = VALID + mean.SETTLE, VALID + mean.SETTLE + mean.WINDOW
    for shift in (-1, 0, 1):
        assert decisions[first + shift] != decisions[last + shift]
    figures = mean.measure(data)
    assert figures["corrected_mean"] == pytest.approx(u, abs=1e-8)
    assert figures["error_pct"] == pytest.approx(100 * (u - 0.25), abs=1e-6)
    assert figures["dac_margin_v"] == pytest.approx(0.25 * (1 - (0.25 - u)), abs=1e-6)
    assert figures["dac_disagreements"] == 0


@pytest.mark.parametrize("clocks", [[37], [0, 200], [287]])
def test_mean_disagreement_at_its_clock(clocks):
    data, _ = modulator(MEAN_CLOCKS, VALID, dc(0.25), flip=[VALID + k for k in clocks])
    figures = mean.measure(data)
    assert figures["dac_disagreements"] == len(clocks)
    assert figures["disagreement_clocks"] == clocks
    assert figures["dac_margin_v"] == pytest.approx(0.25, abs=1e-6)


def test_disagreement_after_the_window_is_not_counted():
    data, _ = modulator(MEAN_CLOCKS, VALID, dc(0.25), flip=[VALID + mean.SETTLE + mean.WINDOW])
    assert mean.measure(data)["dac_disagreements"] == 0


@pytest.mark.parametrize("drop, extra, lost, more", [((VALID + 50,), (), 1, 0), ((), (VALID + 60,), 0, 1),
                                                     ((VALID + 50,), (VALID + 60,), 1, 1), ((4, 5), (), 2, 0)])
def test_gclk_pulses(drop, extra, lost, more):
    data, _ = modulator(MEAN_CLOCKS, VALID, dc(0.25), drop_gclk=drop, extra_gclk=extra)
    figures = mean.measure(data)
    assert figures["gclk_lost"] == lost
    assert figures["gclk_extra"] == more


def test_gclk_start_is_no_loss():
    for gate in (1, 3, 7):
        data, _ = modulator(MEAN_CLOCKS, VALID, dc(0.25), gate_clock=gate)
        assert mean.measure(data)["gclk_lost"] == 0


def test_second_valid_edge():
    data, _ = modulator(MEAN_CLOCKS, VALID, dc(0.25), valid_fall=MEAN_CLOCKS - 2)
    figures = mean.measure(data)
    assert figures["valid_edges"] == 2
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_valid_falling_inside_the_window():
    data, _ = modulator(MEAN_CLOCKS, VALID, dc(0.25), valid_fall=VALID + 100)
    figures = mean.measure(data)
    assert figures["valid_edges"] == 2
    assert figures["dac_disagreements"] > 0
    assert figures["disagreement_clocks"][0] >= 100


def test_valid_rising_twice_fails():
    data, _ = modulator(MEAN_CLOCKS, VALID, dc(0.25), valid_fall=VALID + 100, valid_again=VALID + 108)
    with pytest.raises(waves.WaveError):
        mean.measure(data)


def test_short_record_fails():
    data, _ = modulator(MEAN_CLOCKS - 5, VALID, dc(0.25))
    with pytest.raises(waves.WaveError):
        mean.measure(data)


def test_missing_gclk_fails():
    data, _ = modulator(MEAN_CLOCKS, VALID, dc(0.25), gate_clock=MEAN_CLOCKS)
    with pytest.raises(waves.WaveError):
        mean.measure(data)
    data, _ = modulator(MEAN_CLOCKS, VALID, dc(0.25))
    del data["v(xdut.gclk)"]
    with pytest.raises(KeyError):
        mean.measure(data)


def held_v2(source, clocks, against=()):
    held = []
    loop(source(crossing(clock_edges(clocks)[1])), against=against, held=held)
    return np.array(held)


def test_decision_signs_counted_on_ideal_loop():
    held = held_v2(dc(0.25), MEAN_CLOCKS)[VALID:VALID + mean.SETTLE + mean.WINDOW]
    figures = mean.measure(modulator(MEAN_CLOCKS, VALID, dc(0.25))[0])
    assert figures["decision_sign_checked"] == np.count_nonzero(np.abs(held) > 0.06)
    assert figures["decision_sign_errors"] == 0


def test_decision_against_v2_at_its_clock():
    # A chain that flips as a whole gives DOUT and the DAC the same wrong decision, which only v2 shows.
    held = held_v2(dc(0.25), MEAN_CLOCKS)
    large = [k for k in range(40, 200) if abs(held[VALID + k]) > 0.1]
    small = [k for k in range(40, 200) if abs(held[VALID + k]) < 0.05]
    assert large and small
    for clock, counted in ((large[0], [large[0]]), (small[0], [])):
        against = [VALID + clock]
        figures = mean.measure(modulator(MEAN_CLOCKS, VALID, dc(0.25), against=against)[0])
        assert figures["dac_disagreements"] == 0
        assert figures["decision_sign_clocks"] == counted
        assert figures["decision_sign_errors"] == len(counted)


def test_decision_sign_needs_the_strobe():
    data, _ = modulator(MEAN_CLOCKS, VALID, dc(0.25))
    del data["v(xdut.p2d)"]
    with pytest.raises(KeyError):
        mean.measure(data)
    data, _ = modulator(MEAN_CLOCKS, VALID, dc(0.25))
    data["v(xdut.p2d)"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveError):
        mean.measure(data)


# TONE

def test_tone_on_ideal_loop():
    data, decisions = modulator(TONE_CLOCKS, VALID, sine)
    figures = tone.measure(data)
    stream = decisions[VALID + tone.SETTLE:VALID + tone.SETTLE + tone.FILL + tone.PERIOD].astype(float)
    output, ends = decimate.sinc3(stream, tone.RATIO)
    keep = ends >= tone.FILL
    amplitude, _, residual = decimate.sine_fit(output[keep], 1.0 / tone.PERIOD, ends[keep] - 46.5)
    assert figures["amplitude_fs"] == pytest.approx(0.5, rel=0.03)
    assert figures["amplitude_fs"] == pytest.approx(amplitude, rel=1e-9)
    assert figures["sinad_db"] == pytest.approx(decimate.sinad_db(amplitude, residual), rel=1e-9)
    assert figures["sinad_db"] > 55
    assert abs(figures["offset_fs"]) < 1e-3
    clean(figures, tone.SETTLE + tone.FILL + tone.PERIOD)


def test_tone_against_ideal_loop_on_the_same_clocks():
    data, _ = modulator(TONE_CLOCKS, VALID, sine)
    figures = tone.measure(data)
    falls = clock_edges(TONE_CLOCKS)[1][VALID:VALID + tone.SETTLE + tone.FILL + tone.PERIOD] + RAMP / 2
    ideal, _ = loop(sine(falls))
    output, ends = decimate.sinc3(ideal[tone.SETTLE:].astype(float), tone.RATIO)
    keep = ends >= tone.FILL
    amplitude, _, residual = decimate.sine_fit(output[keep], 1.0 / tone.PERIOD, ends[keep] - 46.5)
    plain = decimate.sinad_db(amplitude, residual)
    assert figures["ideal_sinad_min_db"] - 0.5 < plain < figures["ideal_sinad_max_db"] + 0.5
    assert figures["ideal_sinad_min_db"] <= figures["ideal_sinad_db"] <= figures["ideal_sinad_max_db"]
    assert 1 < figures["ideal_sinad_max_db"] - figures["ideal_sinad_min_db"] < 8
    assert 55 < figures["ideal_sinad_db"] < 66
    assert figures["sinad_loss_db"] == pytest.approx(figures["ideal_sinad_db"] - figures["sinad_db"], abs=1e-9)


def test_ideal_reference_follows_the_input():
    falls = clock_edges(TONE_CLOCKS)[1][VALID:VALID + tone.SETTLE + tone.FILL + tone.PERIOD] + RAMP / 2
    # a quarter of the amplitude costs 9 dB on a record this short, where quantisation noise alone would give 12
    full = np.median(tone.ideal_sinad(sine(falls)))
    quarter = np.median(tone.ideal_sinad(sine(falls) / 4))
    assert 6 < full - quarter < 15
    with pytest.raises(ValueError):
        tone.ideal_sinad(np.full(falls.size, np.nan))


def test_tone_loss_grows_with_wrong_bits():
    clean_loss = tone.measure(modulator(TONE_CLOCKS, VALID, sine)[0])["sinad_loss_db"]
    wrong = [VALID + tone.SETTLE + 100 + 7 * k for k in range(40)]
    figures = tone.measure(modulator(TONE_CLOCKS, VALID, sine, flip=wrong)[0])
    assert figures["sinad_loss_db"] > clean_loss + 3


def test_tone_disagreement_at_its_clock():
    data, _ = modulator(TONE_CLOCKS, VALID, sine, flip=[VALID + 203])
    figures = tone.measure(data)
    assert figures["disagreement_clocks"] == [203]
    assert figures["dac_margin_v"] == pytest.approx(0.25, abs=1e-6)


def test_tone_input_phase():
    # a cosine in place of the sine keeps every decision but brings steps close to their thresholds
    data, _ = modulator(TONE_CLOCKS, VALID, lambda t: 0.5 * np.cos(2 * np.pi * 2e3 * t))
    figures = tone.measure(data)
    assert figures["dac_margin_v"] < 0.1


# DATA VALID

def datavalid_record(**options):
    return modulator(21, VALID, dc(0.0), pd_time=1e-6, **options)[0]


def test_datavalid_time_and_common_modes():
    figures = datavalid.measure(datavalid_record(cm1=0.912, cm2=0.88))
    valid = START + VALID * PERIOD + 3e-9 + 0.25e-9
    assert figures["time_us"] == pytest.approx((valid - 1e-6 - RAMP / 2) * 1e6, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["cm1_v"] == pytest.approx(0.912, abs=1e-9)
    assert figures["cm2_v"] == pytest.approx(0.88, abs=1e-9)
    assert figures["ota1_input_cm_v"] == pytest.approx(0.41, abs=1e-9)
    assert figures["ota2_input_cm_v"] == pytest.approx(0.43, abs=1e-9)
    clean(figures, 10)


def test_datavalid_worst_common_mode_in_both_orders():
    assert datavalid.measure(datavalid_record(cm1=0.88, cm2=0.912))["cm_error_mv"] == pytest.approx(20.0, abs=1e-6)
    assert datavalid.measure(datavalid_record(cm1=0.915, cm2=0.9))["cm_error_mv"] == pytest.approx(15.0, abs=1e-6)
    assert datavalid.measure(datavalid_record(cm1=0.9, cm2=0.915))["cm_error_mv"] == pytest.approx(15.0, abs=1e-6)


def test_datavalid_lost_state():
    figures = datavalid.measure(datavalid_record(flip=[VALID + 4], drop_gclk=[VALID + 6], valid_fall=20))
    assert figures["disagreement_clocks"] == [4]
    assert figures["gclk_lost"] == 1
    assert figures["valid_edges"] == 2


def test_datavalid_too_few_clocks_fail():
    data = modulator(VALID + 6, VALID, dc(0.0), pd_time=1e-6)[0]
    with pytest.raises(waves.WaveError):
        datavalid.measure(data)
