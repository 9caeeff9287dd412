"""Bitstream mean corrected by the first integrator's change of state."""

import numpy as np


def corrected_mean(bits, v1_start, v1_end, a1, vref):
    """Mean of the +-1 decisions, corrected by (v1_end - v1_start) / (N a1 vref).

    bits are the decisions as 0 and 1; v1 is the differential int1 output
    taken at the same point of phase 1 before the first and after the last
    decision of the window.
    """
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("empty window")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("decisions must be 0 or 1")
    if a1 <= 0 or vref <= 0:
        raise ValueError("a1 and vref must be positive")
    plain = np.mean(2.0 * bits - 1.0)
    return plain + (v1_end - v1_start) / (bits.size * a1 * vref)


def error_pct(mean, vin_diff, vref):
    """Error of the corrected mean in percent of full scale."""
    return 100.0 * (mean - vin_diff / vref)


def decisions(dout, threshold):
    """Logic levels of DOUT samples; a level between the rails is an error."""
    dout = np.asarray(dout, dtype=float)
    bits = (dout > threshold).astype(int)
    margin = np.abs(dout - threshold)
    if np.any(margin < 0.25 * threshold):
        raise ValueError("DOUT sampled between logic levels")
    return bits


def dac_decisions(v1, inputs, a1, vref):
    """Decisions the DAC used, from the int1 steps v1[k+1] - v1[k] = a1 (u_k - y_k vref).

    inputs holds u_k, one a step. Returns the decisions as +1 and -1, and the
    smallest distance of any step from its threshold a1 u_k, which is a1 vref
    for ideal steps.
    """
    v1 = np.asarray(v1, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if v1.size < 2 or inputs.shape != (v1.size - 1,):
        raise ValueError("need one input for each step between int1 states")
    if a1 <= 0 or vref <= 0:
        raise ValueError("a1 and vref must be positive")
    distance = np.diff(v1) - a1 * inputs
    return np.where(distance < 0, 1, -1), float(np.min(np.abs(distance)))
