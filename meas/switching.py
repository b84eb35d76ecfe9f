"""2LO fundamentals of the mixer's switching functions, for the model fit."""

import math

import numpy as np

# Midpoint samples over a quarter of the LO period, which holds the whole mean because both
# integrands repeat every quarter. Both have at most a kink once the switching is hard (the
# weight sin(2 theta) vanishes where tanh jumps), so this grid stays within 1e-9 of the
# integral for any argument.
POINTS = 1 << 16
_THETA = 0.5 * np.pi * (np.arange(POINTS) + 0.5) / POINTS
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


def knee_tanh(x, knee=1.0):
    """x (tanh(|x|^knee) / |x|^knee)^(1 / knee): tanh itself at knee 1, a sharper bend above it and a softer one below.

    Slope 1 at the origin and limits of +-1 for every knee, as the model's own function."""
    x = np.asarray(x, dtype=float)
    power = np.abs(x) ** knee
    small = power < 1e-6
    ratio = np.tanh(power) / np.where(small, 1.0, power)
    return np.where(small, x, x * np.where(small, 1.0, ratio) ** (1.0 / knee))


def quad_product_fundamental(a, knee=1.0):
    """2LO fundamental amplitude of g(a cos theta) g(a sin theta) with g = knee_tanh, from a^2 / 2 (small a) to 4 / pi (large a)."""
    a = _check("a", a)
    knee = _check("knee", knee)
    if knee == 0.0:
        raise ValueError("knee must be positive, not 0")
    return _second_harmonic(knee_tanh(a * np.cos(_THETA), knee) * knee_tanh(a * np.sin(_THETA), knee))
