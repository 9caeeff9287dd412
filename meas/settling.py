"""Settling error of an integrator step and its polynomial fit."""

import numpy as np


def step_error_pct(v_end, v_long, v_start):
    """Error at the end of a phase against the long-phase value, in % of the step."""
    step = v_long - v_start
    if abs(step) < 1e-6:
        raise ValueError("step too small to scale the error")
    return 100.0 * (v_end - v_long) / step


def worst(errors):
    """The error of largest magnitude, sign kept."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no errors to compare")
    return float(errors[np.argmax(np.abs(errors))])


def fit(step, start, error, order, start_order=0):
    """Least-squares fit of error in powers of step, and of start up to start_order.

    Returns the coefficients with their exponents and the rms residual.
    """
    step = np.asarray(step, dtype=float)
    start = np.asarray(start, dtype=float)
    error = np.asarray(error, dtype=float)
    terms = [(i, j) for i in range(order + 1) for j in range(start_order + 1)]
    if step.size < len(terms) + 1:
        raise ValueError("too few points for this order")
    basis = np.column_stack([step ** i * start ** j for i, j in terms])
    coefficients, *_ = np.linalg.lstsq(basis, error, rcond=None)
    residual = error - basis @ coefficients
    return list(zip(terms, coefficients)), float(np.sqrt(np.mean(residual ** 2)))


def evaluate(terms, step, start=0.0):
    """The fitted polynomial at a step and start state."""
    return sum(c * step ** i * start ** j for (i, j), c in terms)
