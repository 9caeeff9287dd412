import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
from meas import waves  # noqa: E402

PERIOD = common.CLOCK_PERIOD


def modulator_record(bits, valid_clock, vdd=1.8):
    """CLK high in the first half of each period, DOUT changing 20 ns after each rise."""
    count = len(bits) + valid_clock + 2
    time = np.arange(0.0, count * PERIOD, 0.5e-9)
    phase = np.mod(time, PERIOD)
    clock = np.where((phase > 1e-9) & (phase < PERIOD / 2), vdd, 0.0)
    index = np.floor((time - 20e-9) / PERIOD).astype(int) - valid_clock
    dout = np.zeros_like(time)
    inside = (index >= 0) & (index < len(bits))
    dout[inside] = vdd * np.asarray(bits)[index[inside]]
    valid = np.where(time > valid_clock * PERIOD - 100e-9, vdd, 0.0)
    # v1 steps in phase 2 and is flat in phase 1, so it reads the clock count before each fall
    v1 = 0.01 * np.floor((time + PERIOD / 2) / PERIOD)
    return {"time": time, "v(clk)": clock, "v(dout)": dout, "v(valid)": valid,
            "v(xdut.o1p)": 0.9 + v1 / 2, "v(xdut.o1n)": 0.9 - v1 / 2}


def test_decisions_read_on_falling_edges():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    data = modulator_record(bits, 3)
    found, v1, valid = common.decisions_after_valid(data, len(bits))
    assert list(found) == bits
    assert valid == pytest.approx(3 * PERIOD - 100e-9, abs=1e-9)
    assert np.diff(v1) == pytest.approx(np.full(len(bits), 0.01))


def test_too_few_clocks_fail():
    data = modulator_record([1, 0, 1], 3)
    with pytest.raises(waves.WaveError):
        common.decisions_after_valid(data, 10)


def test_valid_must_rise_once():
    data = modulator_record([1, 0, 1], 3)
    data["v(valid)"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveError):
        common.decisions_after_valid(data, 2)


def test_cpu_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: something\nTransient analysis time = 12.5\n")
    assert common.cpu_seconds(log) == pytest.approx(12.5)
    log.write_text("Note: no timing here\n")
    with pytest.raises(waves.WaveError):
        common.cpu_seconds(log)


def test_supply_current_sign_and_window():
    time = np.arange(0.0, 12 * PERIOD, 0.5e-9)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, 1.8, 0.0)
    # 100 uA drawn in the first half of each period, none in the second, after a 5 mA start-up
    drawn = np.where(np.mod(time, PERIOD) < PERIOD / 2, 100e-6, 0.0)
    drawn[time < 2 * PERIOD] = 5e-3
    assert common.supply_current(time, -drawn, clock, 8) == pytest.approx(50e-6, rel=1e-3)
    assert common.supply_current(time, drawn, clock, 8) == pytest.approx(-50e-6, rel=1e-3)
    with pytest.raises(waves.WaveError):
        common.supply_current(time, -drawn, clock, 20)
