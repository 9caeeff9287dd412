"""Readers of the run outputs that doc/plots.py draws for the datasheet."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from common import clocks_after_valid, logic_threshold  # noqa: E402
from meas import bitmean, waves  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FS = 1.024e6
BAND = 4e3

# MODEL BENCH FILES
SWEEP = ("amplitude_dbfs", "sndr_db", "snr_db", "thd_db")
SPECTRUM = ("frequency_hz", "power_dbfs")
SETTLING = ("step_v", "start_v", "error_uv", "fit_uv")
STATIC_POINTS = ("step_v", "start_v", "settled_v", "error_uv", "fit_uv")
NOISE = ("frequency_hz", "input_nv_rthz")

# TONE BENCH RECORD
TONE_COLUMNS = ["v(clk)", "v(dout)", "v(valid)"]


class PlotDataError(ValueError):
    pass


def read_table(path, columns):
    """Named columns of a CSV file with a header line; every line must hold one number a column."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise PlotDataError(f"cannot read {path}: {error}") from error
    lines = [line for line in lines if line]
    if len(lines) < 2:
        raise PlotDataError(f"{path} holds no data")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotDataError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise PlotDataError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise PlotDataError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise PlotDataError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def rising(path, values, name, strictly_positive=False):
    if np.any(np.diff(values) <= 0):
        raise PlotDataError(f"{path}: {name} does not rise from line to line")
    if values[0] < 0 or (strictly_positive and values[0] == 0):
        raise PlotDataError(f"{path}: {name} starts at {values[0]}")


def read_sweep(path):
    """SNDR, SNR and THD against amplitude, in rising amplitude."""
    table = read_table(path, SWEEP)
    order = np.argsort(table["amplitude_dbfs"], kind="stable")
    table = {name: values[order] for name, values in table.items()}
    if np.any(np.diff(table["amplitude_dbfs"]) == 0):
        raise PlotDataError(f"{path}: an amplitude appears twice")
    return table


def peak(sweep):
    """The sweep point of the highest SNDR."""
    index = int(np.argmax(sweep["sndr_db"]))
    return {name: float(values[index]) for name, values in sweep.items()}


def read_spectrum(path):
    table = read_table(path, SPECTRUM)
    rising(path, table["frequency_hz"], "frequency")
    return table


def read_noise(path):
    table = read_table(path, NOISE)
    rising(path, table["frequency_hz"], "frequency", strictly_positive=True)
    if np.any(table["input_nv_rthz"] <= 0):
        raise PlotDataError(f"{path}: a noise density is not positive")
    return table


def read_settling(path):
    return read_table(path, SETTLING)


def read_static_points(path):
    return read_table(path, STATIC_POINTS)


def corner_folders(folder, corners=CORNERS):
    """The run folder of each corner under a bench's folder; a corner without one is an error."""
    found = {corner: Path(folder) / corner for corner in corners}
    missing = [corner for corner, path in found.items() if not path.is_dir()]
    if missing:
        raise PlotDataError(f"{folder} has no run folder for {', '.join(missing)}")
    return found


def read_bitstream(path):
    """DOUT as 0 and 1 at every CLK fall after VALID rises, as the tone bench reads it."""
    try:
        data = waves.read_wrdata(path, ["time"] + TONE_COLUMNS)
        falls, _ = clocks_after_valid(data)
        dout = waves.sample(data["time"], data["v(dout)"], falls[:-1])
        return bitmean.decisions(dout, logic_threshold(data))
    except ValueError as error:
        raise PlotDataError(f"{path}: {error}") from error


def bitstream_spectrum(stream, fs=FS):
    """One-sided spectrum of a +-1 stream, Hann window, in dBFS a bin.

    A sine of amplitude 1 (full scale) on a bin reads 0 dBFS.
    """
    stream = np.asarray(stream, dtype=float)
    if stream.size < 16:
        raise PlotDataError(f"{stream.size} samples are too few for a spectrum")
    window = np.hanning(stream.size + 1)[:-1]
    amplitude = 2 * np.abs(np.fft.rfft((stream - stream.mean()) * window)) / window.sum()
    frequency = np.arange(amplitude.size) * fs / stream.size
    return frequency[1:], 20 * np.log10(np.maximum(amplitude[1:], 1e-12))
