import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import noise  # noqa: E402

CASES = ROOT / "tests" / "cases"
WHITE, CORNER = 40e-9, 1e5
LOW, HIGH = 16.0, 4e3
FS, A1 = 1.024e6, 0.25


def grid(start=0, stop=7, per_decade=20):
    return np.logspace(start, stop, (stop - start) * per_decade + 1)


def known_density(freq):
    return WHITE * np.sqrt(1 + CORNER / freq)


def known_rms(low, high):
    return WHITE * math.sqrt(high - low + CORNER * math.log(high / low))


# BAND INTEGRALS

def test_known_density_gives_its_rms():
    freq = grid()
    assert noise.band_rms(freq, known_density(freq), LOW, HIGH) == pytest.approx(known_rms(LOW, HIGH), rel=0.01)
    coarse = grid(per_decade=5)
    assert noise.band_rms(coarse, known_density(coarse), LOW, HIGH) == pytest.approx(known_rms(LOW, HIGH),
                                                                                      rel=0.01)


def test_twice_the_density_twice_the_rms():
    freq = grid()
    once = noise.band_rms(freq, known_density(freq), LOW, HIGH)
    assert noise.band_rms(freq, 2 * known_density(freq), LOW, HIGH) == pytest.approx(2 * once, rel=1e-9)


def test_band_edges_between_points_are_honoured():
    freq = grid(per_decade=3)
    white = np.full_like(freq, WHITE)
    assert noise.band_rms(freq, white, LOW, HIGH) == pytest.approx(WHITE * math.sqrt(HIGH - LOW), rel=1e-9)
    assert noise.band_rms(freq, WHITE * np.sqrt(CORNER / freq), LOW, HIGH) == pytest.approx(
        WHITE * math.sqrt(CORNER * math.log(HIGH / LOW)), rel=1e-9)
    wider = noise.band_power(freq, known_density(freq), LOW, 2 * HIGH)
    assert wider - noise.band_power(freq, known_density(freq), LOW, HIGH) == pytest.approx(
        known_rms(HIGH, 2 * HIGH) ** 2, rel=0.01)


def test_swapped_or_outside_band_fails():
    freq = grid()
    density = known_density(freq)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(freq, density, HIGH, LOW)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(freq, density, LOW, LOW)
    late = grid(2, 7)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(late, known_density(late), LOW, HIGH)
    early = grid(0, 3)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(early, known_density(early), LOW, HIGH)


def test_bad_density_fails():
    freq = grid()
    with pytest.raises(noise.NoiseError):
        noise.band_rms(freq, -known_density(freq), LOW, HIGH)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(freq, known_density(freq)[:-1], LOW, HIGH)
    broken = known_density(freq)
    broken[40] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.band_rms(freq, broken, LOW, HIGH)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(freq[::-1], known_density(freq)[::-1], LOW, HIGH)


# WHITE LEVEL, CORNER AND BANDWIDTHS

def test_white_level_and_corner():
    freq = grid()
    flicker = WHITE * np.sqrt(CORNER / freq)
    white = noise.white_level(freq, np.full_like(freq, WHITE), LOW, HIGH)
    assert white == pytest.approx(WHITE, rel=1e-9)
    assert noise.corner(freq, flicker, white) == pytest.approx(CORNER, rel=0.01)
    assert noise.corner(freq, flicker, 2 * white) == pytest.approx(CORNER / 4, rel=0.01)


def test_corner_outside_the_data_fails():
    freq = grid(0, 4)
    flicker = WHITE * np.sqrt(CORNER / freq)
    with pytest.raises(noise.NoiseError):
        noise.corner(freq, flicker, WHITE)
    with pytest.raises(noise.NoiseError):
        noise.corner(freq, flicker, 2 * flicker[0])


def test_single_pole_bandwidths():
    freq = grid(0, 11)
    pole = 2e7
    density = WHITE / np.sqrt(1 + (freq / pole) ** 2)
    assert noise.bandwidth_3db(freq, density / WHITE) == pytest.approx(pole, rel=0.01)
    assert noise.noise_bandwidth(freq, density, WHITE) == pytest.approx(math.pi / 2 * pole, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.bandwidth_3db(grid(0, 6), density[:121] / WHITE)
    short = grid(0, 8)
    with pytest.raises(noise.NoiseError):
        noise.total_power(short, WHITE / np.sqrt(1 + (short / pole) ** 2))


# SAMPLED NOISE

def test_sampled_noise_folds_by_the_oversampling_ratio():
    variance = (300e-6) ** 2
    assert noise.sampled_inband_rms(variance, FS, FS / 256) == pytest.approx(300e-6 / math.sqrt(128), rel=1e-9)
    assert noise.sampled_inband_rms(4 * variance, FS, FS / 256) == pytest.approx(
        2 * noise.sampled_inband_rms(variance, FS, FS / 256), rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.sampled_inband_rms(variance, FS, FS)
    with pytest.raises(noise.NoiseError):
        noise.sampled_inband_rms(-variance, FS, FS / 256)


def test_sampled_noise_through_the_first_integrator():
    band = FS / 256
    share = (2 * band - FS / math.pi * math.sin(2 * math.pi * band / FS)) / A1 ** 2
    expected = math.sqrt(1e-8 * share / (FS / 2))
    weight = lambda freq: noise.integrator_referral(freq, FS, A1)  # noqa: E731
    assert noise.sampled_inband_rms(1e-8, FS, band, weight) == pytest.approx(expected, rel=1e-4)
    assert noise.integrator_referral(FS / 6, FS, A1) == pytest.approx(1 / A1)


# READING SPECTRA

def test_read_and_split():
    columns = noise.read_spectra(CASES / "noise_ok.txt")
    flicker, thermal = noise.split(columns, {"xota1"})
    freq = columns["frequency"]
    assert np.sqrt(flicker) == pytest.approx(WHITE * np.sqrt(CORNER / freq), rel=1e-6)
    assert np.sqrt(thermal) == pytest.approx(np.full(5, WHITE), rel=1e-6)
    flicker, thermal = noise.split(columns, {"xsw1", ""})
    assert np.sqrt(thermal) == pytest.approx(np.full(5, math.hypot(3e-9, 1e-9)), rel=1e-6)
    assert not flicker.any()
    noise.check_sum(columns)
    assert noise.block_of("m.xota1.xmip.msky130_fd_pr__pfet_01v8_lvt") == "xota1"
    assert noise.block_of("rvdd") == ""
    with pytest.raises(noise.NoiseError):
        noise.split(columns, {"xota2"})


def test_parts_must_add_up():
    columns = noise.read_spectra(CASES / "noise_ok.txt")
    columns["onoise_spectrum"] = 2 * columns["onoise_spectrum"]
    with pytest.raises(noise.NoiseError):
        noise.check_sum(columns)


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_nan.txt", "noise_short_row.txt", "absent.txt"])
def test_garbled_or_missing_spectrum_fails(case):
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(CASES / case)


def test_unknown_column_fails(tmp_path):
    columns = noise.read_spectra(CASES / "noise_unknown_column.txt")
    with pytest.raises(noise.NoiseError):
        noise.parts(columns)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(empty)


# BENCH SCRIPT

TEMP_C = 27.0
PROBE_OHM = 6000.0
POLE = 2e7
UNIT, STRAY = 125e-15, 50e-15
OTA1_REFERRAL, OTA2_REFERRAL = (4 * UNIT + STRAY) / (4 * UNIT), 1.524
OP = {"out_dm1_v": 1e-12, "out_cm1_v": 4e-4, "sum_cm1_v": 4e-4, "out_dm2_v": -1e-12, "out_cm2_v": 1e-3,
      "sum_cm2_v": 1e-3, "probe_ohm": PROBE_OHM}


def write_spectrum(path, freq, parts, gain):
    """A noise plot as wrdata writes it: device generators, their totals and the two spectra."""
    devices = {}
    for name, density in parts.items():
        device = name.rsplit(".", 1)[0] if name.startswith("onoise.") else name.rsplit("_", 1)[0]
        devices[device] = devices.get(device, 0) + density ** 2
    output = np.sqrt(sum(devices.values()))
    columns = {"frequency": freq, "inoise_spectrum": output / gain}
    columns.update(parts)
    columns.update({device: np.sqrt(power) for device, power in devices.items()})
    columns["onoise_spectrum"] = output
    names = ["frequency"] + list(columns)
    rows = np.column_stack([freq] + list(columns.values()))
    np.savetxt(path, rows, fmt="% .10e", header=" ".join(names), comments=" ")


def write_extraction(path, stray=STRAY):
    """int1's capacitors as an extraction gives them: 4 Cs1 and 16 Cf1 units a half, the top-plate
    stray split between two nets, and coupling to the bottom plate and summing node that must not count."""
    lines = [".subckt tabis_int1 VDD VSS O1P O1N"]
    for side in "pn":
        lines += [f"X{side}s{k} b1{side} t1{side} sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76" for k in range(4)]
        lines += [f"X{side}f{k} x1{side} o1{side} sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76" for k in range(16)]
        lines += [f"C{side}1 t1{side} VSS {0.7 * stray:.6e}", f"C{side}2 t1{side} VREFN {0.3 * stray:.6e}",
                  f"C{side}3 t1{side} b1{side} 3f", f"C{side}4 t1{side} x1{side} 80f"]
    path.write_text("\n".join(lines + [".ends tabis_int1"]) + "\n")


def write_run(folder, solver="SPARSE 1.3", probe_power=1.0, point=None, loop=1.0):
    write_extraction(folder / "int1.spice")
    freq = grid(0, 10)
    gain = loop / np.sqrt(1 + (freq / POLE) ** 2)
    flicker = WHITE * np.sqrt(CORNER / freq)
    for stage in ("1", "2"):
        pair = f"onoise.m.xota{stage}.xmip.msky130_fd_pr__pfet_01v8_lvt"
        sink = f"onoise.m.xota{stage}.xmsp.msky130_fd_pr__nfet_01v8"
        switch = f"onoise.m.xsw{stage}.xmtxp.msky130_fd_pr__nfet_01v8"
        parts = {f"{pair}.1overf": flicker * gain, f"{pair}.id": math.sqrt(0.4) * WHITE * gain,
                 f"{sink}.id": math.sqrt(0.6) * WHITE * gain, f"{sink}.1overf": 0 * freq,
                 f"{switch}.id": 5e-9 * gain, "onoise_rvdd_thermal": 0 * freq}
        write_spectrum(folder / f"noise_ota{stage}.txt", freq, parts, gain)
    probe = math.sqrt(probe_power * 4 * 1.380649e-23 * (TEMP_C + 273.15) * PROBE_OHM)
    low = grid(1, 6, 5)
    write_spectrum(folder / "noise_probe.txt", low,
                   {"onoise_r.xrprobe.x0.rbody_thermal": np.full_like(low, probe * math.sqrt(0.9)),
                    "onoise_r.xrprobe.x0.rhead_thermal": np.full_like(low, probe * math.sqrt(0.1)),
                    "onoise_r.xrprobe.x0.rbody_1overf": 0 * low}, np.ones_like(low))
    values = dict(OP, **(point or {}))
    (folder / "noise_op.txt").write_text(" vdd_s " + " ".join(values) + "\n 1.8 "
                                         + " ".join(f"{value:.10e}" for value in values.values()) + "\n")
    (folder / "run.log").write_text(f"Using {solver} as Direct Linear Solver\n" * 4)


def run_bench(folder, temp=TEMP_C, netlist="int1.spice"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        environment["SIGNOFF_TEMP"] = str(temp)
    command = [sys.executable, str(ROOT / "benches" / "noise.py")] + ([str(folder / netlist)] if netlist else [])
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures


def test_bench_figures_on_known_spectra(tmp_path):
    write_run(tmp_path)
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "estimate" in result.stdout
    flicker = WHITE * math.sqrt(CORNER * math.log(HIGH / LOW))
    assert figures["ota1_flicker_uv"] == pytest.approx(1e6 * OTA1_REFERRAL * flicker, rel=0.01)
    assert figures["ota1_thermal_uv"] == pytest.approx(1e6 * OTA1_REFERRAL * WHITE * math.sqrt(HIGH - LOW),
                                                       rel=0.01)
    assert figures["ota1_white_nv"] == pytest.approx(40, rel=0.01)
    assert figures["ota1_corner_khz"] == pytest.approx(100, rel=0.01)
    assert figures["ota1_loop_bw_mhz"] == pytest.approx(20, rel=0.01)
    assert figures["ota1_noise_bw_mhz"] == pytest.approx(10 * math.pi, rel=0.01)
    sampled = OTA1_REFERRAL * WHITE * math.sqrt(math.pi / 2 * POLE / 128)
    assert figures["ota1_sampled_uv"] == pytest.approx(1e6 * sampled, rel=0.01)
    assert figures["ota1_inband_uv"] == pytest.approx(
        math.sqrt(figures["ota1_flicker_uv"] ** 2 + figures["ota1_thermal_uv"] ** 2 + figures["ota1_sampled_uv"] ** 2),
        rel=1e-4)
    # int1's gain a1 / (2 sin(pi f / fs)) is about 10 at the band edge and more below it
    assert 0.03 < figures["ota2_flicker_uv"] / figures["ota1_flicker_uv"] < 0.1
    band = FS / 256
    share = (2 * band - FS / math.pi * math.sin(2 * math.pi * band / FS)) / A1 ** 2
    sampled = OTA2_REFERRAL * WHITE * math.sqrt(math.pi / 2 * POLE * share / (FS / 2))
    assert figures["ota2_sampled_uv"] == pytest.approx(1e6 * sampled, rel=0.01)
    assert figures["probe_noise_ratio"] == pytest.approx(1, rel=1e-3)
    assert figures["ota1_referral"] == pytest.approx(1.1, rel=1e-3)
    assert figures["cs1_top_stray_ff"] == pytest.approx(50, rel=1e-3)


def test_bench_takes_the_stray_from_the_extraction(tmp_path):
    write_run(tmp_path)
    once = run_bench(tmp_path)[1]
    write_extraction(tmp_path / "int1.spice", stray=2 * STRAY)
    result, twice = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert twice["cs1_top_stray_ff"] == pytest.approx(100, rel=1e-3)
    scale = (4 * UNIT + 2 * STRAY) / (4 * UNIT + STRAY)
    for name in ("ota1_flicker_uv", "ota1_thermal_uv", "ota1_sampled_uv"):
        assert twice[name] == pytest.approx(scale * once[name], rel=1e-3)
    assert twice["ota2_flicker_uv"] == pytest.approx(once["ota2_flicker_uv"], rel=1e-4)


def test_bench_refers_ota2_through_the_first_integrator(tmp_path):
    write_run(tmp_path)
    figures = run_bench(tmp_path)[1]
    weight = lambda freq: noise.integrator_referral(freq, FS, A1)  # noqa: E731
    freq = grid()
    density = OTA2_REFERRAL * weight(freq) * WHITE * np.sqrt(CORNER / freq)
    assert figures["ota2_flicker_uv"] == pytest.approx(1e6 * noise.band_rms(freq, density, LOW, HIGH), rel=0.01)


@pytest.mark.parametrize("fault", ["klu", "quiet_probe", "loud_probe", "operating_point", "open_loop", "missing", "nan",
                                   "temp", "no_extraction", "absent_extraction", "extraction_without_int1"])
def test_bench_fails_when_a_check_cannot_pass(fault, tmp_path):
    write_run(tmp_path, solver="KLU" if fault == "klu" else "SPARSE 1.3",
              probe_power={"quiet_probe": 0.5, "loud_probe": 2.0}.get(fault, 1.0),
              point={"out_cm1_v": 0.2} if fault == "operating_point" else None,
              loop=0.5 if fault == "open_loop" else 1.0)
    if fault == "missing":
        (tmp_path / "noise_probe.txt").unlink()
    if fault == "nan":
        path = tmp_path / "noise_ota2.txt"
        lines = path.read_text().splitlines()
        fields = lines[60].split()
        fields[5] = "nan"
        lines[60] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    if fault == "extraction_without_int1":
        (tmp_path / "int1.spice").write_text(".subckt tabis_int2 VDD VSS\n.ends\n")
    netlist = {"no_extraction": None, "absent_extraction": "none.spice"}.get(fault, "int1.spice")
    result, figures = run_bench(tmp_path, temp=None if fault == "temp" else TEMP_C, netlist=netlist)
    assert result.returncode != 0
    assert not figures
