"""Mean, sigma and confidence bound of a figure over mismatch samples."""

import math

import numpy as np

# Two-sided 95 % interval on sigma
TAIL = 0.025


class SpreadError(ValueError):
    pass


def lower_gamma_ratio(shape, x):
    """Regularised lower incomplete gamma P(shape, x), by its series."""
    if x <= 0:
        return 0.0
    term = 1.0 / shape
    total = term
    for n in range(1, 10000):
        term *= x / (shape + n)
        total += term
        if term < total * 1e-15:
            break
    else:
        raise SpreadError("incomplete gamma series did not converge")
    return total * math.exp(shape * math.log(x) - x - math.lgamma(shape))


def chi_square_quantile(probability, freedom):
    """x with P(chi-square with `freedom` degrees <= x) = probability, by bisection."""
    if not 0 < probability < 1 or freedom < 1:
        raise SpreadError("chi-square quantile needs 0 < p < 1 and one degree of freedom or more")
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = 0.5 * (low + high)
        if lower_gamma_ratio(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def spread(values):
    """Figures of one corner's samples: count, mean, sigma, mean -+ 3 sigma and sigma's upper bound."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise SpreadError(f"{values.size} samples: at least 3 are needed")
    if not np.all(np.isfinite(values)):
        raise SpreadError("a sample is not finite")
    count = values.size
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    bound = sigma * math.sqrt((count - 1) / chi_square_quantile(TAIL, count - 1))
    return {
        "samples": count,
        "mean": mean,
        "sigma": sigma,
        "low_3sigma": mean - 3 * sigma,
        "high_3sigma": mean + 3 * sigma,
        "sigma_bound": bound,
        "least": float(values.min()),
        "greatest": float(values.max()),
    }
