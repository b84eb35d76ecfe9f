import math

import numpy as np
import pytest

from meas import tones

START, STOP = 20e-9, 120e-9
RF, LO, LO2, IF = 5.22e9, 2.6e9, 5.2e9, 20e6


def uneven_time(stop=125e-9, seed=1):
    """Steps of 0.5 to 3 ps, as ngspice takes them, ending exactly at stop."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 3e-12, size=int(stop / 1.2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def wave(time, parts):
    return sum(a * np.cos(2 * np.pi * f * time + phase) for f, a, phase in parts)


# Sum of tones on an uneven grid
def test_tones_read_back():
    time = uneven_time()
    parts = [(RF, 0.010, 0.3), (LO, 0.25, -1.2), (LO2, 0.002, 2.5), (IF, 0.05, -2.9)]
    values = 0.7 + wave(time, parts)
    for frequency, amplitude, phase in parts:
        found = tones.phasor(time, values, frequency, START, STOP)
        assert abs(found) == pytest.approx(amplitude, rel=0.01)
        assert np.angle(found * np.exp(-1j * phase)) == pytest.approx(0.0, abs=0.01)

    several = tones.phasors(time, values, [f for f, _, _ in parts], START, STOP)
    for found, (frequency, amplitude, phase) in zip(several, parts):
        assert found == pytest.approx(amplitude * np.exp(1j * phase), rel=0.01)


def test_differential_pair_order():
    time = uneven_time()
    positive = 1.2 + wave(time, [(IF, 0.025, 0.5)])
    negative = 1.2 + wave(time, [(IF, 0.025, 0.5 + math.pi)])
    forward = tones.phasor(time, positive - negative, IF, START, STOP)
    backward = tones.phasor(time, negative - positive, IF, START, STOP)
    assert forward == pytest.approx(0.05 * np.exp(0.5j), rel=0.01)
    assert backward == pytest.approx(-forward, rel=1e-9)


# A tone ten times larger, one bin away
def test_next_bin_does_not_leak():
    time = uneven_time()
    for neighbour in (RF - 10e6, RF + 10e6):
        values = wave(time, [(RF, 0.01, 0.0), (neighbour, 0.1, 1.0)])
        assert abs(tones.phasor(time, values, RF, START, STOP)) == pytest.approx(0.01, rel=0.01)


def test_incoherent_window_fails():
    time = uneven_time()
    values = wave(time, [(RF, 0.01, 0.0)])
    with pytest.raises(tones.ToneError, match="whole number"):
        tones.phasor(time, values, RF, START, STOP - 0.1e-9)
    with pytest.raises(tones.ToneError, match="whole number"):
        tones.phasor(time, values, 5.225e9, START, STOP)


def test_data_short_of_window_fails():
    time = uneven_time(stop=110e-9)
    values = wave(time, [(RF, 0.01, 0.0)])
    with pytest.raises(tones.ToneError, match="cover"):
        tones.phasor(time, values, RF, START, STOP)
    with pytest.raises(tones.ToneError, match="cover"):
        tones.mean(time, values, START, STOP)
    late = uneven_time()
    late = late[late > 25e-9]
    with pytest.raises(tones.ToneError, match="cover"):
        tones.phasor(late, wave(late, [(RF, 0.01, 0.0)]), RF, START, STOP)


def test_nan_fails():
    time = uneven_time()
    values = wave(time, [(RF, 0.01, 0.0)])
    values[1000] = np.nan
    with pytest.raises(tones.ToneError, match="nan"):
        tones.phasor(time, values, RF, START, STOP)


def test_resample_grid():
    time = uneven_time()
    grid, samples = tones.resample(time, 2.0 * time, START, STOP)
    assert grid.size == 20000
    assert grid[0] == START and grid[-1] < STOP
    assert np.allclose(samples, 2.0 * grid)


def test_dbm():
    assert tones.dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)
    assert tones.dbm(1e-3j, 50) == pytest.approx(-50.0, abs=1e-9)
    assert tones.dbm(0.01, 2000) == pytest.approx(-46.0206, abs=1e-3)
    assert tones.dbm(0.0) == -math.inf
    with pytest.raises(tones.ToneError):
        tones.dbm(1.0, 0.0)


def test_mean_of_window():
    time = uneven_time()
    ramp = 1e7 * time
    assert tones.mean(time, ramp, START, STOP) == pytest.approx(0.7, rel=1e-9)
    current = -3.8e-3 + wave(time, [(LO2, 1e-3, 0.2), (IF, 2e-4, 1.0)])
    assert tones.mean(time, current, START, STOP) == pytest.approx(-3.8e-3, rel=1e-3)
