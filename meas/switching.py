"""2LO fundamentals of the mixer's switching functions, for the model fit."""

import math

import numpy as np

# Midpoint samples over one LO period. Both integrands have at most a kink once the
# switching is hard (the weight sin(2 theta) vanishes where tanh jumps), so this grid
# stays within 1e-9 of the integral for any argument.
POINTS = 1 << 18
_THETA = 2.0 * np.pi * (np.arange(POINTS) + 0.5) / POINTS
_WEIGHT = np.sin(2.0 * _THETA)


def _check(name, value):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be finite and not negative, not {value!r}")
    return value


def _second_harmonic(samples):
    return float(2.0 * np.mean(samples * _WEIGHT))


def fundamental(k):
    """2LO fundamental amplitude of tanh(k sin(2 theta) / 2), from k / 2 (small k) to 4 / pi (large k)."""
    k = _check("k", k)
    return _second_harmonic(np.tanh(0.5 * k * _WEIGHT))


def quad_product_fundamental(a):
    """2LO fundamental amplitude of tanh(a cos theta) tanh(a sin theta), from a^2 / 2 (small a) to 4 / pi (large a)."""
    a = _check("a", a)
    return _second_harmonic(np.tanh(a * np.cos(_THETA)) * np.tanh(a * np.sin(_THETA)))
