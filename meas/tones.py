"""Tone amplitudes, dBm and window means from ngspice transients on a coherent window."""

import math

import numpy as np


class ToneError(ValueError):
    pass


DEFAULT_STEP = 5e-12
CYCLE_TOLERANCE = 1e-3


def _check_window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or time.shape != values.shape:
        raise ToneError(f"time and values differ in shape ({time.shape} and {values.shape})")
    if not stop > start:
        raise ToneError(f"empty window [{start}, {stop})")
    if time.size < 2:
        raise ToneError("fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise ToneError("time is not monotonic")
    if not np.all(np.isfinite(values)):
        raise ToneError("waveform holds nan or inf")

    # ngspice lands on tstop within rounding, so allow a hair of slack at each end
    slack = 1e-9 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise ToneError(
            f"data cover {time[0]:.6g} to {time[-1]:.6g} s, not the window {start:.6g} to {stop:.6g} s")
    return time, values


def resample(time, values, start, stop, step=DEFAULT_STEP, points=None):
    """Linear interpolation of a waveform onto points uniform samples over [start, stop)."""
    time, values = _check_window(time, values, start, stop)
    if points is None:
        points = int(math.ceil((stop - start) / step - 1e-9))
    grid = start + (stop - start) * np.arange(points) / points
    if np.iscomplexobj(values):
        samples = np.interp(grid, time, values.real) + 1j * np.interp(grid, time, values.imag)
    else:
        samples = np.interp(grid, time, values)
    return grid, samples


def cycles_in_window(frequency, start, stop, tolerance=CYCLE_TOLERANCE):
    """Whole number of cycles of frequency in [start, stop), or ToneError if it is not whole."""
    cycles = frequency * (stop - start)
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > tolerance:
        raise ToneError(
            f"window {start:.6g} to {stop:.6g} s holds {cycles:.6f} cycles of {frequency:.6g} Hz, "
            f"not a whole number")
    return whole


def phasor(time, values, frequency, start, stop, step=DEFAULT_STEP):
    """Complex peak amplitude A of the tone at frequency, so the tone is Re(A exp(j 2 pi f t)) with t from time zero."""
    bin_index = cycles_in_window(frequency, start, stop)
    grid, samples = resample(time, values, start, stop, step)
    if bin_index >= grid.size / 2:
        raise ToneError(f"{frequency:.6g} Hz is above Nyquist for a {step:.3g} s step")

    # Single DFT bin, no window function
    turns = np.arange(grid.size) * bin_index / grid.size
    coefficient = 2.0 * np.mean(samples * np.exp(-2j * np.pi * turns))

    # Refer the phase to time zero rather than to the window start
    return coefficient * np.exp(-2j * np.pi * frequency * start)


def phasors(time, values, frequencies, start, stop, step=DEFAULT_STEP):
    """phasor() for several frequencies from one resampled waveform and one FFT."""
    grid, samples = resample(time, values, start, stop, step)
    spectrum = np.fft.fft(samples) * (2.0 / grid.size)
    result = []
    for frequency in frequencies:
        bin_index = cycles_in_window(frequency, start, stop)
        if bin_index >= grid.size / 2:
            raise ToneError(f"{frequency:.6g} Hz is above Nyquist for a {step:.3g} s step")
        result.append(spectrum[bin_index] * np.exp(-2j * np.pi * frequency * start))
    return result


def dbm(amplitude, resistance=50.0):
    """Power in dBm of a sine of peak amplitude (volts, complex allowed) across resistance."""
    if resistance <= 0:
        raise ToneError(f"resistance {resistance} is not positive")
    power = abs(amplitude) ** 2 / (2.0 * resistance)
    if power == 0:
        return -math.inf
    return 10.0 * math.log10(power / 1e-3)


def mean(time, values, start, stop):
    """Time average over [start, stop) of the piecewise-linear waveform through the samples."""
    time, values = _check_window(time, values, start, stop)
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    knots = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate((edges[:1], values[inside], edges[1:]))
    return float(np.sum(np.diff(knots) * (levels[1:] + levels[:-1])) / 2.0 / (stop - start))
