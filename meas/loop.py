"""The modulator's loop as plain difference equations, with ideal integrators and comparator."""

import numpy as np

A1, A2, B2 = 0.25, 0.5, 0.25


def decisions(inputs, vref=1.0):
    """Decisions (+1, -1) of the Boser-Wooley loop from zero state, one per input sample."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ValueError("the loop needs a finite, one-dimensional input record")
    v1 = v2 = 0.0
    out = np.empty(inputs.size)
    for k, u in enumerate(inputs):
        y = 1.0 if v2 > 0 else -1.0
        out[k] = y
        v2 += A2 * v1 - B2 * y * vref
        v1 += A1 * (u - y * vref)
    return out
