"""SNDR, SNR and THD of a modulator record holding a coherent tone."""

import numpy as np

FULL_SCALE = 1.0      # peak of a 0 dBFS sine in record units
LOBE = 6              # bins on each side of a coherent tone that its window spreads into
HARMONICS = range(2, 8)
MIN_NOISE_BINS = 32

# 7-term Blackman-Harris: sidelobes near -180 dB, far under any in-band floor of the loop
BLACKMAN_HARRIS_7 = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                     0.01081174209837, 0.00077658482522, 0.00001388721735)


def window(size):
    """Periodic 7-term Blackman-Harris window, so a coherent tone spans exactly 2 LOBE + 1 bins."""
    angle = 2.0 * np.pi * np.arange(size) / size
    return sum((-1) ** i * a * np.cos(i * angle) for i, a in enumerate(BLACKMAN_HARRIS_7))


def read_bitstream(path):
    """Decisions from a file of 0 and 1, one a line, as +-1."""
    with open(path) as handle:
        text = handle.read().split()
    if not text:
        raise ValueError(f"{path}: no decisions")
    bad = [word for word in text if word not in ("0", "1")]
    if bad:
        raise ValueError(f"{path}: {len(bad)} entries are not 0 or 1, first '{bad[0]}'")
    return 2.0 * np.array(text, dtype=int) - 1.0


def power_spectrum(record):
    """One-sided windowed power per bin, in units where a sine of peak A totals A^2/2."""
    record = np.asarray(record, dtype=float)
    taper = window(record.size)
    transform = np.fft.rfft(record * taper)
    return 2.0 * np.abs(transform) ** 2 / (record.size * np.sum(taper ** 2))


def analyse(record, cycles, fs, osr=128):
    """SNDR, SNR and THD of a record whose tone makes exactly cycles periods.

    The band runs from DC to fs / (2 osr); the DC bins (0 to LOBE) are left
    out, the tone is the 2 LOBE + 1 bins around its own, and harmonics 2 to 7
    count where their centre falls in the band. The noise under the tone and
    under each harmonic is taken as the mean of the nearest noise bins, so it
    counts in SNR and SNDR and leaves THD. The DC bins are not filled in.
    Returns the figures in dB and the power of every bin in dBFS.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size == 0:
        raise ValueError("the record must be a non-empty sequence")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")
    if cycles != int(cycles) or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles}")
    cycles = int(cycles)
    size = record.size
    top = size // (2 * osr)
    if cycles - LOBE <= LOBE or cycles + LOBE > top:
        raise ValueError(f"a tone of {cycles} cycles does not fit between the DC bins and the band edge "
                         f"(bin {top}) of a {size}-sample record")

    power = power_spectrum(record)
    band = np.zeros(power.size, dtype=bool)
    band[LOBE + 1:top + 1] = True
    tone = np.zeros_like(band)
    tone[cycles - LOBE:cycles + LOBE + 1] = True
    distortion = np.zeros_like(band)
    for order in HARMONICS:
        centre = order * cycles
        if centre <= top:
            distortion[max(centre - LOBE, 0):min(centre + LOBE, top) + 1] = True
    distortion &= band & ~tone
    noise = band & ~tone & ~distortion
    if np.count_nonzero(noise) < MIN_NOISE_BINS:
        raise ValueError(f"only {np.count_nonzero(noise)} noise bins in band, {MIN_NOISE_BINS} needed")

    # NOISE UNDER THE TONE AND HARMONICS
    bins = np.arange(power.size)
    noise_bins = bins[noise]

    def floor_under(mask):
        covered = bins[mask]
        if covered.size == 0:
            return 0.0
        distance = np.minimum(np.abs(noise_bins - covered.min()), np.abs(noise_bins - covered.max()))
        nearest = noise_bins[np.argsort(distance, kind="stable")[:4 * LOBE]]
        return float(np.mean(power[nearest])) * covered.size

    under_tone = floor_under(tone)
    under_harmonics = sum(floor_under(distortion & (np.abs(bins - order * cycles) <= LOBE))
                          for order in HARMONICS if order * cycles <= top)
    signal = float(np.sum(power[tone])) - under_tone
    harmonic = max(float(np.sum(power[distortion])) - under_harmonics, 0.0)
    residual = float(np.sum(power[noise])) + under_tone + under_harmonics
    if signal <= 0.0 or residual <= 0.0:
        raise ValueError("the tone or the in-band noise is exactly zero")
    with np.errstate(divide="ignore"):
        return {"sndr_db": 10.0 * np.log10(signal / (residual + harmonic)),
                "snr_db": 10.0 * np.log10(signal / residual),
                "thd_db": float(10.0 * np.log10(max(harmonic, 1e-30 * signal) / signal)),
                "signal_dbfs": 10.0 * np.log10(signal / (0.5 * FULL_SCALE ** 2)),
                "frequency_hz": np.arange(power.size) * fs / size,
                "power_dbfs": 10.0 * np.log10(power / (0.5 * FULL_SCALE ** 2))}
