"""Noise densities from ngspice's .noise: device parts, band integrals, corner and sampled noise."""

import math
import re

import numpy as np


class NoiseError(ValueError):
    pass


# Noise generators that ngspice names after each device: BSIM4, resistor, diode and bipolar.
FLICKER = "1overf"
COMPONENTS = {FLICKER, "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
              "thermal", "shot", "rb", "rc", "re", "ic", "ib"}
SPECTRA = {"frequency", "onoise_spectrum", "inoise_spectrum"}
PART = re.compile(r"^onoise[._](.+)[._]([0-9a-z]+)$")


# READING

def read_spectra(path):
    """Frequency and every column of a noise plot written by wrdata with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise NoiseError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise NoiseError(f"{path} has a line that is not numeric") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise NoiseError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds a density that is not finite (negative noise power reads as nan)")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), data[:, index])
    for name in SPECTRA:
        if name not in columns:
            raise NoiseError(f"{path} has no column {name}")
    check_frequency(columns["frequency"])
    return columns


def check_frequency(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise NoiseError("a spectrum needs at least two frequencies")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequencies must be positive and increasing")
    return freq


def block_of(device):
    """Top-level instance that holds a device: m.xota1.xmip.m... is in xota1, a top-level rvdd in ''."""
    fields = device.split(".")
    return fields[1] if len(fields) > 2 else ""


def parts(columns):
    """Each device's noise generators as (device, component, density), from the onoise columns.

    A column that is neither a generator, a device total nor a spectrum is an error.
    """
    found, others = [], []
    for name, density in columns.items():
        match = PART.match(name)
        if match and match.group(2) in COMPONENTS:
            found.append((match.group(1), match.group(2), density))
        elif name not in SPECTRA:
            others.append(name)
    devices = {device for device, _, _ in found}
    for name in others:
        if not (name.startswith("onoise") and name[7:] in devices):
            raise NoiseError(f"unrecognised noise column {name}")
    if not found:
        raise NoiseError("no device noise in the spectrum")
    return found


def check_sum(columns, tolerance=0.01):
    """The device parts must add up, in power, to ngspice's own output spectrum."""
    total = sum(density ** 2 for _, _, density in parts(columns))
    output = columns["onoise_spectrum"] ** 2
    if np.any(np.abs(total - output) > tolerance * np.maximum(output, 1e-300)):
        raise NoiseError("device noise parts do not add up to the output noise")


def split(columns, blocks):
    """Flicker and thermal output noise power densities of the devices in the named blocks."""
    flicker = np.zeros_like(columns["frequency"])
    thermal = np.zeros_like(columns["frequency"])
    count = 0
    for device, component, density in parts(columns):
        if block_of(device) in blocks:
            count += 1
            if component == FLICKER:
                flicker = flicker + density ** 2
            else:
                thermal = thermal + density ** 2
    if count == 0:
        raise NoiseError(f"no device of {sorted(blocks)} in the spectrum")
    return flicker, thermal


# BAND INTEGRALS

def _power_at(freq, power, at):
    """Power density at a frequency, by power-law interpolation between the neighbouring points."""
    index = int(np.clip(np.searchsorted(freq, at), 1, freq.size - 1))
    f1, f2, s1, s2 = freq[index - 1], freq[index], power[index - 1], power[index]
    if s1 <= 0 or s2 <= 0:
        return float(s1 + (s2 - s1) * (at - f1) / (f2 - f1))
    return float(s1 * (at / f1) ** (math.log(s2 / s1) / math.log(f2 / f1)))


def _segment(f1, f2, s1, s2):
    """Integral of a power density over one segment taken as a power law (white and 1/f exactly)."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    ratio = f2 / f1
    slope = math.log(s2 / s1) / math.log(ratio)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(ratio)
    return s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)


def band_power(freq, density, low, high):
    """Integral of density squared from low to high; the band must lie inside the data."""
    freq = check_frequency(freq)
    density = np.asarray(density, dtype=float)
    if density.shape != freq.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a density must be finite, not negative, and one per frequency")
    if not low < high:
        raise NoiseError(f"band edges out of order: {low} to {high}")
    slack = 1e-9 * freq[-1]
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] + slack:
        raise NoiseError(f"band {low} to {high} Hz lies outside the data, {freq[0]} to {freq[-1]} Hz")
    low, high = max(low, freq[0]), min(high, freq[-1])
    power = density ** 2
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate(([_power_at(freq, power, low)], power[inside], [_power_at(freq, power, high)]))
    return float(sum(_segment(points[k], points[k + 1], values[k], values[k + 1]) for k in range(points.size - 1)))


def band_rms(freq, density, low, high):
    """Rms of a noise density (unit per root hertz) over a band."""
    return math.sqrt(band_power(freq, density, low, high))


def white_level(freq, density, low, high):
    """Mean density of a white noise part over a band, on a power scale."""
    return math.sqrt(band_power(freq, density, low, high) / (high - low))


def _crossing(freq, value, level):
    """First frequency at which a falling value reaches level, interpolated on log scales."""
    value = np.asarray(value, dtype=float)
    if not value[0] > level > 0:
        raise NoiseError("the value starts at or below the level")
    below = np.nonzero(value <= level)[0]
    if below.size == 0:
        raise NoiseError("the value never falls to the level within the data")
    k = below[0]
    f1, f2, v1, v2 = freq[k - 1], freq[k], value[k - 1], value[k]
    if v2 <= 0:
        return float(f1 + (f2 - f1) * (v1 - level) / (v1 - v2))
    share = math.log(v1 / level) / math.log(v1 / v2)
    return float(f1 * (f2 / f1) ** share)


def corner(freq, flicker, white):
    """Flicker corner: where the flicker density falls to the white level."""
    return _crossing(check_frequency(freq), flicker, white)


def bandwidth_3db(freq, gain):
    """Frequency at which a low-pass gain magnitude falls 3 dB below its value at the first point."""
    gain = np.abs(np.asarray(gain, dtype=float))
    return _crossing(check_frequency(freq), gain, gain[0] / math.sqrt(2))


def total_power(freq, density, tail_share=0.01):
    """Integral of density squared over the data and above it, where it is taken to fall as 1/f^2.

    The part above the data must stay below tail_share of the whole.
    """
    freq = check_frequency(freq)
    tail = float(np.asarray(density, dtype=float)[-1]) ** 2 * freq[-1]
    total = band_power(freq, density, freq[0], freq[-1]) + tail
    if tail > tail_share * total:
        raise NoiseError("the spectrum ends before the noise has rolled off")
    return total


def noise_bandwidth(freq, density, white, tail_share=0.01):
    """Equivalent noise bandwidth of a density against its white level."""
    if not white > 0:
        raise NoiseError("white level must be positive")
    return total_power(freq, density, tail_share) / white ** 2


# SAMPLED NOISE

def sampled_inband_rms(variance, fs, band, weight=None, points=4001):
    """In-band rms of a sampled white noise of the given variance.

    Sampling folds the whole variance into 0 to fs/2 as a flat density of
    variance / (fs / 2); without a weight the band of 0 to fs / (2 OSR) holds
    variance / OSR. A weight (a function of frequency) refers the samples to
    another point of the loop before the band is taken.
    """
    if not (math.isfinite(variance) and variance >= 0):
        raise NoiseError("variance must be finite and not negative")
    if not 0 < band <= fs / 2:
        raise NoiseError(f"band {band} Hz must lie within 0 to fs/2")
    if weight is None:
        share = band
    else:
        freq = np.linspace(0.0, band, points)
        share = float(np.trapezoid(np.asarray(weight(freq), dtype=float) ** 2, freq))
    return math.sqrt(variance * share / (fs / 2))


def integrator_referral(freq, fs, gain):
    """Magnitude that refers a noise at a delaying integrator's output to its input: |1 - 1/z| / gain."""
    return 2 * np.abs(np.sin(np.pi * np.asarray(freq, dtype=float) / fs)) / gain
