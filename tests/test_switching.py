import math

import numpy as np
import pytest

from meas.switching import fundamental, knee_tanh, quad_product_fundamental

SQUARE = 4.0 / math.pi
FUNCTIONS = [fundamental, quad_product_fundamental]


def quarter_period(integrand, panels=256, order=32):
    """(4 / pi) times the integral over [0, pi / 2], by panelled Gauss-Legendre."""
    nodes, weights = np.polynomial.legendre.leggauss(order)
    edges = np.linspace(0.0, math.pi / 2.0, panels + 1)
    total = 0.0
    for left, right in zip(edges[:-1], edges[1:]):
        half = (right - left) / 2.0
        total += half * np.sum(weights * integrand(left + half * (nodes + 1.0)))
    return 4.0 * total / math.pi


# Against an independent quadrature
@pytest.mark.parametrize("k", [0.3, 2.0, 10.0, 40.0, 300.0])
def test_fundamental_against_quadrature(k):
    expected = quarter_period(lambda phase: np.tanh(0.5 * k * np.sin(phase)) * np.sin(phase))
    assert fundamental(k) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("a", [0.3, 1.0, 4.0, 20.0, 300.0])
def test_quad_product_against_quadrature(a):
    expected = quarter_period(
        lambda theta: np.tanh(a * np.cos(theta)) * np.tanh(a * np.sin(theta)) * np.sin(2.0 * theta))
    assert quad_product_fundamental(a) == pytest.approx(expected, abs=1e-9)


# Limits
@pytest.mark.parametrize("k", [1e-4, 1e-3])
def test_small_argument(k):
    assert fundamental(k) == pytest.approx(k / 2.0, rel=1e-6)
    assert quad_product_fundamental(k) == pytest.approx(k ** 2 / 2.0, rel=1e-6)


@pytest.mark.parametrize("function", FUNCTIONS)
@pytest.mark.parametrize("argument", [1e4, 1e6, 1e12])
def test_large_argument(function, argument):
    assert function(argument) == pytest.approx(SQUARE, abs=1e-6)


@pytest.mark.parametrize("function", FUNCTIONS)
def test_zero(function):
    assert function(0.0) == 0.0


@pytest.mark.parametrize("function", FUNCTIONS)
def test_monotonic(function):
    values = np.array([function(argument) for argument in np.logspace(-3, 3, 61)])
    assert np.all(np.diff(values) > 0)
    assert np.all(values < SQUARE)


# Soft switching is linear in k and square-law in a
def test_doubling():
    assert fundamental(0.02) / fundamental(0.01) == pytest.approx(2.0, rel=1e-4)
    assert quad_product_fundamental(0.02) / quad_product_fundamental(0.01) == pytest.approx(4.0, rel=1e-4)

    # cos(theta) sin(theta) is sin(2 theta) / 2, so soft quads match k = a^2
    assert quad_product_fundamental(0.01) == pytest.approx(fundamental(1e-4), rel=1e-4)


# Bad arguments
@pytest.mark.parametrize("function", FUNCTIONS)
@pytest.mark.parametrize("argument", [-1.0, -1e-12, math.nan, math.inf, -math.inf])
def test_bad_argument(function, argument):
    with pytest.raises(ValueError):
        function(argument)


# Sharper knee
def test_knee_tanh_is_tanh_at_knee_one():
    x = np.linspace(-4.0, 4.0, 81)
    assert np.allclose(knee_tanh(x, 1.0), np.tanh(x), atol=1e-12)


@pytest.mark.parametrize("knee", [1.3, 2.0, 8.0])
def test_knee_tanh_shape(knee):
    x = np.array([1e-4, 0.2, 1.0, 3.0, 50.0])
    y = knee_tanh(x, knee)
    assert y[0] == pytest.approx(1e-4, rel=1e-9)
    assert np.all(knee_tanh(-x, knee) == -y)
    assert np.all(np.diff(y) >= 0) and y[-1] == pytest.approx(1.0, abs=1e-9)

    # sharper than tanh: nearer the straight line below the bend and nearer 1 above it
    assert y[1] > np.tanh(0.2) and y[3] > np.tanh(3.0)


@pytest.mark.parametrize("knee", [0.5, 0.8])
def test_knee_below_one_is_softer(knee):
    x = np.array([1e-4, 0.2, 1.0, 3.0, 50.0])
    y = knee_tanh(x, knee)
    assert y[0] == pytest.approx(1e-4, rel=1e-3)
    assert np.all(np.diff(y) >= 0) and y[-1] == pytest.approx(1.0, abs=0.02)

    # softer than tanh on both sides of the bend
    assert y[1] < np.tanh(0.2) and y[2] < np.tanh(1.0) and y[3] < np.tanh(3.0)


def test_knee_tends_to_a_clip():
    assert knee_tanh(np.array([0.5, 2.0]), 200.0) == pytest.approx([0.5, 1.0], abs=1e-3)


@pytest.mark.parametrize("a", [0.5, 2.5, 10.0])
def test_quad_product_with_knee_against_quadrature(a):
    expected = quarter_period(
        lambda theta: knee_tanh(a * np.cos(theta), 1.3) * knee_tanh(a * np.sin(theta), 1.3) * np.sin(2.0 * theta))
    assert quad_product_fundamental(a, 1.3) == pytest.approx(expected, abs=1e-9)


def test_quad_product_with_knee_limits():
    assert quad_product_fundamental(1e-3, 1.3) == pytest.approx(0.5e-6, rel=1e-6)
    assert quad_product_fundamental(1e4, 1.3) == pytest.approx(SQUARE, abs=1e-6)
    with pytest.raises(ValueError, match="knee"):
        quad_product_fundamental(2.0, 0.0)
    with pytest.raises(ValueError, match="knee"):
        quad_product_fundamental(2.0, -0.8)
    with pytest.raises(ValueError):
        quad_product_fundamental(2.0, math.nan)
