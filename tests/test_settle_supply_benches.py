import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
import settle  # noqa: E402
import supply  # noqa: E402
from meas import waves  # noqa: E402
from records import PERIOD, clock_edges, settle as settle_record, supply as supply_record  # noqa: E402

# SETTLE

HALF = PERIOD / 2


def expected_step(start, gain_error, size, tau):
    """End-of-phase errors of an exponential step to size (1 - gain_error), starting 2 ns after the CLK fall."""
    settled = start + size * (1 - gain_error)
    end_of_p2 = settled + (start - settled) * np.exp(-(HALF - 2e-9) / tau)
    return (100 * (end_of_p2 - (start + size)) / size, -100 * gain_error,
            100 * (end_of_p2 - settled) / (settled - start), settled - start)


def test_settle_errors():
    tau = HALF / np.log(1e4)
    figures = settle.measure(settle_record(tau=tau, gain_errors=(4e-4, 6e-4)))
    rise_p2, rise_p1, rise_dynamic, rise_step = expected_step(-0.1, 4e-4, 0.5, tau)
    fall_p2, fall_p1, fall_dynamic, fall_step = expected_step(-0.1 + rise_step, 6e-4, -0.5, tau)
    assert figures["step_rise_v"] == pytest.approx(rise_step, abs=1e-9)
    assert figures["step_fall_v"] == pytest.approx(fall_step, abs=1e-9)
    assert figures["error_p2_rise_pct"] == pytest.approx(rise_p2, abs=1e-4)
    assert figures["error_p1_rise_pct"] == pytest.approx(rise_p1, abs=1e-6)
    assert figures["error_p2_fall_pct"] == pytest.approx(fall_p2, abs=1e-4)
    assert figures["error_p1_fall_pct"] == pytest.approx(fall_p1, abs=1e-6)
    assert figures["dynamic_p2_rise_pct"] == pytest.approx(rise_dynamic, abs=1e-4)
    assert figures["dynamic_p2_fall_pct"] == pytest.approx(fall_dynamic, abs=1e-4)
    assert figures["dynamic_p1_rise_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dynamic_p1_fall_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(-fall_p2, abs=1e-4)


def test_settle_worst_in_both_orders():
    first = settle.measure(settle_record(gain_errors=(8e-4, 2e-4)))
    second = settle.measure(settle_record(gain_errors=(2e-4, 8e-4)))
    assert first["error_pct"] == pytest.approx(-first["error_p2_rise_pct"], rel=1e-9)
    assert second["error_pct"] == pytest.approx(-second["error_p2_fall_pct"], rel=1e-9)
    assert first["error_pct"] == pytest.approx(second["error_pct"], abs=1e-4)
    assert first["error_pct"] == pytest.approx(0.09, abs=0.002)


def test_settle_overshoot_keeps_its_sign():
    figures = settle.measure(settle_record(gain_errors=(-3e-4, 1e-4)))
    assert figures["error_p1_rise_pct"] == pytest.approx(0.03, abs=1e-6)


def test_settle_sampling_errors():
    figures = settle.measure(settle_record(sampling_errors=(1e-4, -2e-4, 3e-4, -4e-4)))
    assert figures["sampling_mid_y1_pct"] == pytest.approx(0.01, abs=1e-6)
    assert figures["sampling_mid_y0_pct"] == pytest.approx(-0.02, abs=1e-6)
    assert figures["sampling_quarter_y1_pct"] == pytest.approx(0.03, abs=1e-6)
    assert figures["sampling_quarter_y0_pct"] == pytest.approx(-0.04, abs=1e-6)


def test_settle_short_record_fails():
    with pytest.raises(waves.WaveError):
        settle.measure(settle_record(clocks=9))


# SUPPLY CURRENT

def spike_current(clocks, spike=1e-3, base=0.2e-9, drawn=40e-9, drift=1e-9):
    """Known average: the floor at the window's middle and one spike's charge each clock."""
    rise, _ = clock_edges(12)
    start, end = rise[-clocks - 1] + 0.5e-9, rise[-1] + 0.5e-9
    return drawn + drift * (start + end) / 2 / 10e-6 + spike * base / 2 / PERIOD


def test_supply_current_on_own_time_points():
    data = supply_record()
    expected = spike_current(10)
    assert expected == pytest.approx(143e-9, rel=0.01)
    found = common.supply_current(data["time"], data["i(vdd)"], data["v(clk)"], 10)
    assert found == pytest.approx(expected, rel=1e-9)
    assert common.supply_current(data["time"], -data["i(vdd)"], data["v(clk)"], 10) == pytest.approx(-expected, rel=1e-9)
    assert common.supply_current(data["time"], data["i(vdd)"], data["v(clk)"], 5) == pytest.approx(
        spike_current(5), rel=1e-9)


def test_average_interpolates_window_ends():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 3.0, 0.0])
    assert common.average(time, value, 0.5, 2.0) == pytest.approx(1.25, rel=1e-12)
    assert common.average(time, value, 2.0, 3.5) == pytest.approx((2.5 + 2.25 / 2) / 1.5, rel=1e-12)
    with pytest.raises(waves.WaveError):
        common.average(time, value, 2.0, 5.0)


def test_supply_figures_with_references():
    drawn = {"i(vrefp)": 2e-9, "i(vrefn)": -3e-9, "i(vcm)": 5e-9, "i(vinp)": 7e-9, "i(vinn)": -11e-9}
    data = supply_record(sources=drawn)
    figures = supply.measure(data, 10)
    assert figures["current_ua"] == pytest.approx(1e6 * spike_current(10), rel=1e-9)
    assert figures["refp_current_ua"] == pytest.approx(0.002, rel=1e-9)
    assert figures["refn_current_ua"] == pytest.approx(-0.003, rel=1e-9)
    assert figures["vcm_current_ua"] == pytest.approx(0.005, rel=1e-9)
    assert figures["inp_current_ua"] == pytest.approx(0.007, rel=1e-9)
    assert figures["inn_current_ua"] == pytest.approx(-0.011, rel=1e-9)
    assert figures["clocks_averaged"] == 10


def test_supply_without_references():
    figures = supply.measure(supply_record(), 10)
    assert set(figures) == {"current_ua", "clocks_averaged"}


def test_supply_partial_references_fail():
    data = supply_record(sources={"i(vrefp)": 2e-9, "i(vrefn)": -3e-9})
    with pytest.raises(waves.WaveError):
        supply.measure(data, 10)


def test_supply_too_few_clocks_fail():
    with pytest.raises(waves.WaveError):
        supply.measure(supply_record(clocks=8), 10)


def test_active_needs_one_valid_rise_before_the_window():
    supply.check_state(supply_record(), 10, "active")
    for record in (supply_record(valid_clock=None), supply_record(valid_clock=1), supply_record(valid_clock=5)):
        with pytest.raises(waves.WaveError):
            supply.check_state(record, 10, "active")
    data = supply_record()
    data["v(valid)"] = np.where(np.abs(data["time"] - 8e-6) < 50e-9, 0.0, data["v(valid)"])
    with pytest.raises(waves.WaveError):
        supply.check_state(data, 10, "active")


@pytest.mark.parametrize("options", [{"drop_gclk": (8,)}, {"extra_gclk": (6,)}, {"gclk_from": 4}])
def test_active_needs_every_gclk_pulse(options):
    with pytest.raises(waves.WaveError):
        supply.check_state(supply_record(**options), 10, "active")


def test_gclk_outside_the_window_is_not_checked():
    supply.check_state(supply_record(drop_gclk=(0,)), 10, "active")


def test_pd_needs_valid_low():
    supply.check_state(supply_record(valid_clock=None), 10, "pd")
    with pytest.raises(waves.WaveError):
        supply.check_state(supply_record(valid_clock=11), 10, "pd")
    with pytest.raises(ValueError):
        supply.check_state(supply_record(), 10, "idle")
