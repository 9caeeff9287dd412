import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plot_data  # noqa: E402
from plot_data import PlotDataError  # noqa: E402

PERIOD = 1.0 / 1.024e6


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


SWEEP_TEXT = ("amplitude_dbfs,sndr_db,snr_db,thd_db\n"
              "-6,76.5,77.0,-90.1\n"
              "-20,63.0,63.1,-95.0\n"
              "-3,79.2,79.9,-86.0\n"
              "-1,74.0,78.0,-76.2\n")


# CSV READERS

def test_sweep_reads_in_rising_amplitude(tmp_path):
    sweep = plot_data.read_sweep(write(tmp_path, "sweep.csv", SWEEP_TEXT))
    assert list(sweep["amplitude_dbfs"]) == [-20, -6, -3, -1]
    assert list(sweep["sndr_db"]) == [63.0, 76.5, 79.2, 74.0]
    assert list(sweep["thd_db"]) == [-95.0, -90.1, -86.0, -76.2]


def test_peak_is_the_highest_sndr_in_either_order():
    forward = {"amplitude_dbfs": np.array([-6.0, -3.0]), "sndr_db": np.array([76.0, 79.0]),
               "snr_db": np.array([77.0, 80.0]), "thd_db": np.array([-90.0, -85.0])}
    backward = {name: values[::-1] for name, values in forward.items()}
    for sweep in (forward, backward):
        assert plot_data.peak(sweep) == {"amplitude_dbfs": -3.0, "sndr_db": 79.0, "snr_db": 80.0, "thd_db": -85.0}


def test_columns_are_read_by_name_not_place(tmp_path):
    path = write(tmp_path, "noise.csv", "input_nv_rthz,frequency_hz\n90,10\n40,1000\n")
    noise = plot_data.read_noise(path)
    assert list(noise["frequency_hz"]) == [10, 1000]
    assert list(noise["input_nv_rthz"]) == [90, 40]


@pytest.mark.parametrize("reader, columns", [
    (plot_data.read_sweep, plot_data.SWEEP),
    (plot_data.read_spectrum, plot_data.SPECTRUM),
    (plot_data.read_settling, plot_data.SETTLING),
    (plot_data.read_static_points, plot_data.STATIC_POINTS),
    (plot_data.read_noise, plot_data.NOISE),
])
def test_each_reader_takes_its_file_and_refuses_a_missing_column(tmp_path, reader, columns):
    rows = "\n".join(",".join(str(1 + row + 0.5 * column) for column in range(len(columns))) for row in range(3))
    table = reader(write(tmp_path, "good.csv", ",".join(columns) + "\n" + rows + "\n"))
    assert set(table) == set(columns)
    assert all(values.size == 3 for values in table.values())

    short = [name for name in columns if name != columns[1]]
    rows = "\n".join(",".join(str(1 + row + column) for column in range(len(short))) for row in range(3))
    with pytest.raises(PlotDataError, match=columns[1]):
        reader(write(tmp_path, "short.csv", ",".join(short) + "\n" + rows + "\n"))


@pytest.mark.parametrize("text", [
    "amplitude_dbfs,sndr_db,snr_db,thd_db\n-6,76.5,77.0,-90.1\n-3,79.2,oops,-86.0\n",
    "amplitude_dbfs,sndr_db,snr_db,thd_db\n-6,76.5,77.0,-90.1\n-3,79.2,-86.0\n",
    "amplitude_dbfs,sndr_db,snr_db,thd_db\n-6,76.5,77.0,-90.1\n-3,79.2,79.9,-86.0,1\n",
    "amplitude_dbfs,sndr_db,snr_db,thd_db\n-6,76.5,77.0,-90.1\n-3,nan,79.9,-86.0\n",
    "amplitude_dbfs,sndr_db,snr_db,thd_db\n-6,76.5,77.0,-90.1\n-6,79.2,79.9,-86.0\n",
    "amplitude_dbfs,sndr_db,snr_db,thd_db\n",
    "",
], ids=["word", "short row", "long row", "nan", "amplitude twice", "header only", "empty"])
def test_garbled_sweep_fails(tmp_path, text):
    with pytest.raises(PlotDataError):
        plot_data.read_sweep(write(tmp_path, "sweep.csv", text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(PlotDataError):
        plot_data.read_spectrum(tmp_path / "spectrum.csv")


def test_frequencies_must_rise_and_densities_be_positive(tmp_path):
    with pytest.raises(PlotDataError):
        plot_data.read_spectrum(write(tmp_path, "a.csv", "frequency_hz,power_dbfs\n0,-80\n20,-90\n10,-100\n"))
    with pytest.raises(PlotDataError):
        plot_data.read_noise(write(tmp_path, "b.csv", "frequency_hz,input_nv_rthz\n0,50\n10,40\n"))
    with pytest.raises(PlotDataError):
        plot_data.read_noise(write(tmp_path, "c.csv", "frequency_hz,input_nv_rthz\n1,50\n10,0\n"))


def test_every_corner_needs_a_run_folder(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        (tmp_path / corner).mkdir()
    with pytest.raises(PlotDataError, match="ss_hot"):
        plot_data.corner_folders(tmp_path)
    (tmp_path / "ss_hot").mkdir()
    assert list(plot_data.corner_folders(tmp_path)) == list(plot_data.CORNERS)


# TONE BENCH RECORD

def modulator_record(pattern, valid_clock=3, clocks=20, vdd=1.8, points=100):
    """CLK high in the first half of each period, DOUT moving a quarter period after the rise."""
    time = np.arange(clocks * points + 1) * PERIOD / points
    phase = (time / PERIOD) % 1.0
    index = np.floor(time / PERIOD - 0.25).astype(int) - valid_clock
    bits = np.where(index >= 0, np.asarray(pattern)[np.clip(index, 0, len(pattern) - 1)], 0)
    clk = np.where(phase < 0.5, vdd, 0.0)
    valid = np.where(time >= (valid_clock + 0.3) * PERIOD, vdd, 0.0)
    return np.column_stack([time, clk, vdd * bits, valid, np.zeros_like(time)])


def write_record(folder, rows, names=("time", "v(clk)", "v(dout)", "v(valid)", "v(xdut.o1p)")):
    path = folder / "modulator.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_bitstream_is_dout_at_each_clk_fall_after_valid(tmp_path):
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    bits = plot_data.read_bitstream(write_record(tmp_path, modulator_record(pattern)))
    # VALID rises in clock 3, so the first fall after it is that clock's, which reads the first decision
    assert list(bits) == pattern[:bits.size]
    assert bits.size == 16


def test_bitstream_without_dout_or_with_a_garbled_line_fails(tmp_path):
    rows = modulator_record([1, 0] * 10)
    with pytest.raises(PlotDataError):
        plot_data.read_bitstream(write_record(tmp_path, rows[:, [0, 1, 3]], ("time", "v(clk)", "v(valid)")))
    path = write_record(tmp_path, rows)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotDataError):
        plot_data.read_bitstream(path)


# SPECTRUM

def test_coherent_sine_reads_its_amplitude_on_its_bin():
    count, cycles = 1024, 37
    n = np.arange(count)
    frequency, power = plot_data.bitstream_spectrum(0.5 * np.sin(2 * np.pi * cycles * n / count) + 0.2)
    top = int(np.argmax(power))
    assert frequency[top] == pytest.approx(cycles * plot_data.FS / count)
    assert power[top] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert frequency[-1] == pytest.approx(plot_data.FS / 2)


def test_spectrum_of_too_short_a_stream_fails():
    with pytest.raises(PlotDataError):
        plot_data.bitstream_spectrum(np.ones(8))
