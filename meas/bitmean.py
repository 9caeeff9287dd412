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
