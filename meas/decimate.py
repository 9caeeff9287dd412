"""Third-order sinc decimation and a sine fit at a known frequency."""

import numpy as np


def sinc3(stream, ratio):
    """Sinc^3 decimation by ratio, unity gain at DC.

    Returns the outputs once the filter is full, taken every ratio inputs,
    and the input index each output ends at.
    """
    stream = np.asarray(stream, dtype=float)
    if ratio < 1:
        raise ValueError("ratio must be at least 1")
    box = np.ones(ratio) / ratio
    kernel = np.convolve(np.convolve(box, box), box)
    if stream.size < kernel.size:
        raise ValueError("record shorter than the filter")
    full = np.convolve(stream, kernel, mode="valid")
    ends = np.arange(kernel.size - 1, stream.size)
    keep = slice(0, None, ratio)
    return full[keep], ends[keep]


def sine_fit(samples, cycles_per_sample, phase_index=None):
    """Least-squares fit of offset + a sin + b cos at a known frequency.

    Returns amplitude, offset and the residual.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4:
        raise ValueError("too few samples for a sine fit")
    index = np.arange(samples.size) if phase_index is None else np.asarray(phase_index, dtype=float)
    angle = 2.0 * np.pi * cycles_per_sample * index
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ coefficients
    amplitude = float(np.hypot(coefficients[1], coefficients[2]))
    return amplitude, float(coefficients[0]), residual


def sinad_db(amplitude, residual):
    """Signal power of the fitted sine over the power of the residual."""
    noise = float(np.mean(np.square(residual)))
    if noise <= 0.0:
        raise ValueError("residual is exactly zero")
    return 10.0 * np.log10(0.5 * amplitude ** 2 / noise)
