import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import spectrum  # noqa: E402

FS = 1.024e6
SIZE = 65536
CYCLES = 31


def sine(amplitude, cycles=CYCLES, size=SIZE, order=1):
    return amplitude * np.sin(2.0 * np.pi * order * cycles * np.arange(size) / size + 0.3 * order)


def counted_bins(osr, cycles=CYCLES, size=SIZE):
    """In-band bins that are neither DC nor the tone nor a harmonic, counted apart from the module."""
    top = size // (2 * osr)
    bins = set(range(7, top + 1)) - set(range(cycles - 6, cycles + 7))
    for order in range(2, 8):
        if order * cycles <= top:
            bins -= set(range(order * cycles - 6, order * cycles + 7))
    return len(bins)


# KNOWN ANSWERS

def test_sine_in_white_noise():
    rng = np.random.default_rng(7)
    sigma = 1e-3
    record = sine(0.5) + sigma * rng.standard_normal(SIZE)
    # a wide band keeps the noise estimate's scatter near 0.1 dB
    osr = 4
    figures = spectrum.analyse(record, CYCLES, FS, osr=osr)
    noise = sigma ** 2 * counted_bins(osr) / (SIZE / 2)
    assert figures["sndr_db"] == pytest.approx(10 * np.log10(0.125 / noise), abs=0.5)
    assert figures["snr_db"] == pytest.approx(figures["sndr_db"], abs=0.1)
    assert figures["signal_dbfs"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    offset = spectrum.analyse(record + 0.3, CYCLES, FS, osr=osr)
    assert offset["sndr_db"] == pytest.approx(figures["sndr_db"], abs=0.01)


def test_amplitude_factor_of_two():
    rng = np.random.default_rng(8)
    noise = 1e-4 * rng.standard_normal(SIZE)
    low = spectrum.analyse(sine(0.25) + noise, CYCLES, FS)
    high = spectrum.analyse(sine(0.5) + noise, CYCLES, FS)
    assert high["sndr_db"] - low["sndr_db"] == pytest.approx(6.02, abs=0.05)
    assert high["signal_dbfs"] - low["signal_dbfs"] == pytest.approx(6.02, abs=0.01)


def test_third_harmonic_counts():
    rng = np.random.default_rng(9)
    noise = 1e-7 * rng.standard_normal(SIZE)
    clean = spectrum.analyse(sine(0.5) + noise, CYCLES, FS)
    distorted = spectrum.analyse(sine(0.5) + sine(5e-4, order=3) + noise, CYCLES, FS)
    assert distorted["thd_db"] == pytest.approx(-60.0, abs=0.05)
    assert distorted["sndr_db"] == pytest.approx(60.0, abs=0.1)
    assert distorted["snr_db"] == pytest.approx(clean["snr_db"], abs=0.1)
    assert clean["sndr_db"] > 100.0


def test_harmonic_out_of_band_is_not_counted():
    # 3 x 101 cycles lies above the 256-bin band, so only the noise sets SNDR
    rng = np.random.default_rng(10)
    noise = 1e-5 * rng.standard_normal(SIZE)
    plain = spectrum.analyse(sine(0.5, cycles=101) + noise, 101, FS)
    distorted = spectrum.analyse(sine(0.5, cycles=101) + sine(5e-3, cycles=101, order=3) + noise, 101, FS)
    assert distorted["sndr_db"] == pytest.approx(plain["sndr_db"], abs=0.01)


def test_window_leakage_under_the_floor():
    noise = 1e-12 * np.random.default_rng(11).standard_normal(SIZE)
    figures = spectrum.analyse(sine(0.7) + noise, CYCLES, FS)
    power = figures["power_dbfs"]
    away = np.ones(power.size, dtype=bool)
    away[CYCLES - 6:CYCLES + 7] = False
    away[:7] = False
    # white noise of 1e-12 rms sits near -262 dBFS a bin; leakage must stay 20 dB under the loop's floor
    assert power[away].max() < -200.0
    assert figures["frequency_hz"][CYCLES] == pytest.approx(CYCLES * FS / SIZE)


def test_bitstream_full_scale():
    # a +-1 square wave's fundamental is 4/pi of full scale
    square = np.sign(np.sin(2.0 * np.pi * CYCLES * (np.arange(SIZE) + 0.5) / SIZE))
    figures = spectrum.analyse(square, CYCLES, FS, osr=4)
    assert figures["signal_dbfs"] == pytest.approx(20 * np.log10(4 / np.pi), abs=0.01)
    assert figures["thd_db"] == pytest.approx(10 * np.log10(1 / 9 + 1 / 25 + 1 / 49), abs=0.05)


# BAD RECORDS

def test_short_record_fails():
    with pytest.raises(ValueError):
        spectrum.analyse(sine(0.5, cycles=3, size=1024), 3, FS)
    with pytest.raises(ValueError):
        spectrum.analyse([], CYCLES, FS)


def test_bad_record_fails():
    record = sine(0.5)
    record[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.analyse(record, CYCLES, FS)
    with pytest.raises(ValueError):
        spectrum.analyse(sine(0.5), 31.5, FS)


def test_read_bitstream(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1\n0\n0\n1\n")
    assert list(spectrum.read_bitstream(good)) == [1.0, -1.0, -1.0, 1.0]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1\n0\nx\n1\n")
    with pytest.raises(ValueError):
        spectrum.read_bitstream(garbled)
    two = tmp_path / "two.txt"
    two.write_text("1\n2\n")
    with pytest.raises(ValueError):
        spectrum.read_bitstream(two)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        spectrum.read_bitstream(empty)
    with pytest.raises(OSError):
        spectrum.read_bitstream(tmp_path / "absent.txt")
