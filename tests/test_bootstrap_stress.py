import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402
from meas import stress, waves  # noqa: E402
from records import settle as settle_record, write  # noqa: E402

VDD = 1.8
# Mid phase 2 of clock 8 and mid phase 1 of clock 4, in the deck's stimulus
PHASE2_CLOCK8 = 19000e-9
PHASE1_CLOCK4 = 4200e-9

# TERMINAL STRESS


def test_terminal_stress_values_signs_and_times():
    time = np.array([0.0, 1.0, 1.1, 3.0, 7.0])
    drain = np.array([0.0, 0.5, 0.5, 0.5, 0.0])
    gate = np.array([1.0, 1.0, -2.5, 1.0, 1.0])
    source = np.array([0.0, 0.0, 0.0, 1.9, 0.0])
    found = stress.terminal_stress(time, drain, gate, source)
    assert found["vgs"] == pytest.approx((2.5, 1.1))
    assert found["vgd"] == pytest.approx((3.0, 1.1))
    assert found["vds"] == pytest.approx((1.4, 3.0))


def test_terminal_stress_rejects_bad_waves():
    time = np.arange(4.0)
    with pytest.raises(waves.WaveError):
        stress.terminal_stress(time, np.zeros(3), np.zeros(4), np.zeros(4))
    with pytest.raises(waves.WaveError):
        stress.terminal_stress(time, np.zeros(4), np.array([0, np.nan, 0, 0]), np.zeros(4))


def test_worst_device_in_both_orders():
    time = np.array([0.0, 1.0, 2.0])
    nodes = {"a": np.array([0.0, 2.1, 0.0]), "b": np.array([0.0, 0.0, 2.2]), "ground": 0.0}
    for devices in ({"first": ("ground", "a", "ground"), "second": ("ground", "b", "ground")},
                    {"second": ("ground", "b", "ground"), "first": ("ground", "a", "ground")}):
        assert stress.worst(stress.device_stress(time, nodes, devices), "vgs") == ("second", 2.2, 2.0)
    nodes["a"], nodes["b"] = nodes["b"][::-1].copy(), nodes["a"][::-1].copy()
    assert stress.worst(stress.device_stress(time, nodes, devices), "vgs") == ("first", 2.2, 0.0)


def test_device_stress_missing_node_fails():
    with pytest.raises(waves.WaveError):
        stress.device_stress(np.arange(3.0), {"a": np.zeros(3)}, {"m1": ("a", "b", "a")})
    with pytest.raises(ValueError):
        stress.worst({"m1": {"vgs": (1.0, 0.0)}}, "vbs")


# SETTLE BENCH


def test_bootstrap_clean_record_at_the_supply():
    figures = settle.measure(settle_record())
    for kind in stress.KINDS:
        assert figures[f"boot_{kind}_max_v"] == pytest.approx(VDD, abs=1e-9)
    assert figures["boot_stress_ratio"] == pytest.approx(1.0, abs=1e-9)


def test_bootstrap_spike_device_and_clock():
    # CBOT of int2's P half 0.35 V below ground for one point in phase 2:
    # MD sees PGATE - CBOT across its gate and MK the same across its channel
    figures = settle.measure(settle_record(spikes=[("v(xint2.xsw.cbotp)", PHASE2_CLOCK8, -0.35)]))
    assert figures["boot_vgs_max_v"] == pytest.approx(2.15, abs=1e-9)
    assert figures["boot_vds_max_v"] == pytest.approx(2.15, abs=1e-9)
    assert figures["boot_vgd_max_v"] == pytest.approx(VDD, abs=1e-9)
    assert figures["boot_stress_ratio"] == pytest.approx(2.15 / VDD, abs=1e-9)
    assert figures["boot_vgs_worst"][:6] == ["tabis_sw2", "MDP", "clock", "8", "phase", "2"]
    assert figures["boot_vds_worst"][:6] == ["tabis_sw2", "MKP", "clock", "8", "phase", "2"]
    assert figures["boot_vgs_worst"][7] == f"{PHASE2_CLOCK8 * 1e9:.3f}"


def test_bootstrap_negative_difference_kept():
    # int1's P bottom plate 2.25 V high in phase 2, where BOOST is at ground: only MS sees it
    figures = settle.measure(settle_record(spikes=[("v(xint1.b1p)", PHASE2_CLOCK8, 2.25)]))
    assert figures["boot_vgs_max_v"] == pytest.approx(2.25, abs=1e-9)
    assert figures["boot_vgs_worst"][:2] == ["tabis_sw1", "MSP"]
    assert figures["boot_vds_max_v"] == pytest.approx(VDD, abs=1e-9)


def test_bootstrap_spike_in_phase_1():
    # GFOOT of int1's N half pulled 0.5 V below ground in phase 1: MG's gate (CTOP) and
    # drain (BOOST) both sit at VIN + 0.9 VDD, ME's gate and source at VDD
    record = settle_record(spikes=[("v(xint1.xsw_gfootn)", PHASE1_CLOCK4, -0.5)])
    figures = settle.measure(record)
    vin = float(np.interp(PHASE1_CLOCK4, record["time"], record["v(inn)"]))
    assert figures["boot_vgs_max_v"] == pytest.approx(vin + 0.9 * VDD + 0.5, abs=1e-9)
    assert figures["boot_vgs_worst"][:6] == ["tabis_sw1", "MGN", "clock", "4", "phase", "1"]
    assert figures["boot_vds_max_v"] == pytest.approx(vin + 0.9 * VDD + 0.5, abs=1e-9)
    assert figures["boot_vgd_max_v"] == pytest.approx(VDD + 0.5, abs=1e-9)
    assert figures["boot_vgd_worst"][:2] == ["tabis_sw1", "MEN"]


def test_bootstrap_worst_in_both_orders():
    early, late = 11000e-9, PHASE2_CLOCK8
    one = settle.measure(settle_record(spikes=[("v(xint2.xsw.cbotp)", late, -0.35),
                                               ("v(xint1.xsw_cbotn)", early, -0.25)]))
    two = settle.measure(settle_record(spikes=[("v(xint2.xsw.cbotp)", late, -0.25),
                                               ("v(xint1.xsw_cbotn)", early, -0.35)]))
    assert one["boot_vgs_max_v"] == pytest.approx(2.15, abs=1e-9)
    assert two["boot_vgs_max_v"] == pytest.approx(2.15, abs=1e-9)
    assert one["boot_vgs_worst"][:4] == ["tabis_sw2", "MDP", "clock", "8"]
    assert two["boot_vgs_worst"][:4] == ["tabis_sw1", "MDN", "clock", "7"]


def test_bootstrap_narrow_spike_on_own_time_points():
    # one point 0.1 ns wide between points hundreds of ns apart; a resampled grid would miss it
    record = settle_record(spikes=[("v(xint1.xsw_ctopp)", PHASE2_CLOCK8, VDD + 0.3)])
    index = int(np.searchsorted(record["time"], PHASE2_CLOCK8))
    assert record["time"][index + 1] - record["time"][index - 1] > 1e-9
    figures = settle.measure(record)
    assert figures["boot_vgs_max_v"] == pytest.approx(VDD + 0.3, abs=1e-9)
    assert figures["boot_vgs_worst"][:2] == ["tabis_sw1", "MCP"]
    assert figures["boot_vds_max_v"] == pytest.approx(VDD + 0.3, abs=1e-9)
    assert figures["boot_vds_worst"][:2] == ["tabis_sw1", "MPP"]


def test_bootstrap_ratio_uses_the_supply():
    record = settle_record(spikes=[("v(xint2.xsw.cbotp)", PHASE2_CLOCK8, -0.35)])
    for column in ("v(vdd_s)",):
        record[column] = record[column] * 1.1
    figures = settle.measure(record)
    assert figures["boot_stress_ratio"] == pytest.approx(2.15 / (1.1 * VDD), abs=1e-9)


def test_bootstrap_missing_node_fails(tmp_path):
    record = settle_record()
    del record["v(xint2.xsw.pulln)"]
    with pytest.raises(waves.WaveError):
        settle.measure(record)
    write(tmp_path / "settle.txt", record)
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "settle.txt", ["time"] + settle.COLUMNS)


def test_bootstrap_garbled_node_fails():
    record = settle_record()
    record["v(xint1.xsw_boostp)"][100] = np.nan
    with pytest.raises(waves.WaveError):
        settle.measure(record)
    record = settle_record()
    record["v(vdd_s)"][200] = 0.0
    with pytest.raises(waves.WaveError):
        settle.measure(record)


def test_deck_saves_every_bootstrap_node():
    deck = (ROOT / "benches" / "settle.sp").read_text().lower()
    written = deck[deck.index("wrdata"):]
    for column in settle.COLUMNS:
        assert column in written
