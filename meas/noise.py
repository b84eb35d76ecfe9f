"""Noise figure of a switching mixer from ngspice .noise runs with the LO frozen.

The RF stage gives F_rf from the device contributions at the RF frequency, the IF side gives the
output noise density averaged over frozen LO phases, and the two are joined through the voltage
conversion gain with both sidebands counted. The result is an estimate, not a periodic noise analysis.
"""

import math

import numpy as np

from meas import rawfile

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
NOISE_PLOT = "noise spectral density"


class NoiseError(ValueError):
    pass


def device_densities(plot):
    """Output noise density (V/sqrt(Hz)) of every noise generator in a noise1 plot, keyed by device.

    ngspice lists each device's total as onoise_NAME and its parts as onoise_NAME_PART; only the
    totals are kept. Device names lose their leading type letter, so r.xrf.rsource becomes xrf.rsource.
    """
    names = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise NoiseError(f"plot {plot.name!r} has no device noise vectors (pts_per_summary missing?)")
    present = set(names)
    densities = {}
    for name in names:
        stem = name[len("onoise_"):]
        parts = stem.split("_")
        if any("onoise_" + "_".join(parts[:cut]) in present for cut in range(1, len(parts))):
            continue
        values = np.asarray(plot[name], dtype=float)
        if values.size != 1:
            raise NoiseError(f"{name}: expected one frequency point, found {values.size}")
        value = float(values[0])
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name}: density {value!r} is not a finite non-negative number")
        densities[_device_name(stem)] = value
    if not densities:
        raise NoiseError(f"plot {plot.name!r} has no device totals")
    _check_total(plot, densities)
    return densities


def _device_name(stem):
    head, dot, rest = stem.partition(".")
    if dot and len(head) == 1:
        return rest
    return stem


def _check_total(plot, densities):
    # the device totals must add up to the output noise, or a generator was lost or counted twice
    if "onoise_spectrum" not in plot:
        raise NoiseError(f"plot {plot.name!r} has no onoise_spectrum")
    total = float(np.asarray(plot["onoise_spectrum"], dtype=float)[0])
    summed = math.sqrt(sum(value ** 2 for value in densities.values()))
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise NoiseError(f"device noise adds up to {summed:.6g} V/rtHz, onoise_spectrum is {total:.6g}")


def read_noise_plots(path):
    """Every noise spectral density plot of a raw file, as device density dictionaries."""
    plots = [plot for plot in rawfile.read(path) if plot.name.lower().startswith(NOISE_PLOT)]
    if not plots:
        raise NoiseError(f"{path}: no noise spectral density plot")
    return [device_densities(plot) for plot in plots]


def group(densities, depth_under=("xdut",)):
    """Noise power (V^2/Hz) by instance.

    A device inside the DUT is summed into the subcircuit that holds it (a kit npn13G2 or rppd),
    so xdut.xcore.xmm.xq11_1.qnpn13g2 and its substrate resistor count as xdut.xcore.xmm.xq11_1.
    """
    powers = {}
    for name, value in densities.items():
        top = name.split(".")[0]
        key = name.rpartition(".")[0] if top in depth_under and name.count(".") >= 2 else name
        powers[key] = powers.get(key, 0.0) + value ** 2
    return powers


def select(powers, prefixes):
    """Sum of the powers whose names start with any of prefixes, and the matched names."""
    matched = [name for name in powers if any(name == p or name.startswith(p + ".") for p in prefixes)]
    return sum(powers[name] for name in matched), matched


def rf_noise_factor(powers, source, rf_stage):
    """F_rf = (source + RF stage) / source, from powers at one output and one frequency."""
    source_power, found = select(powers, [source])
    if not found or source_power <= 0:
        raise NoiseError(f"no noise from the source {source!r}")
    stage_power, found = select(powers, rf_stage)
    if not found:
        raise NoiseError(f"no RF stage device matches {rf_stage}")
    return (source_power + stage_power) / source_power


def phase_average(phases):
    """Mean power of each device over frozen LO phases; every phase must hold the same devices."""
    if not phases:
        raise NoiseError("no frozen LO phases")
    names = set(phases[0])
    for index, powers in enumerate(phases[1:], start=1):
        if set(powers) != names:
            raise NoiseError(f"phase {index} holds other devices than phase 0")
    return {name: sum(powers[name] for powers in phases) / len(phases) for name in names}


def source_density(temp_c, resistance=50.0):
    """Open-circuit noise voltage density squared (V^2/Hz) of a resistor at temp_c."""
    kelvin = temp_c + CELSIUS
    if kelvin <= 0:
        raise NoiseError(f"temperature {temp_c} C is below absolute zero")
    return 4.0 * BOLTZMANN * kelvin * resistance


def dsb_noise_factor(f_rf, n_if, gain_v, temp_c, resistance=50.0):
    """F_dsb = F_rf + N_if / (2 G_v^2 4 k T Rs).

    n_if is the IF output density (V^2/Hz) of everything after the RF stage and gain_v the voltage
    gain from the source EMF at one sideband to the IF output. Source noise reaches the IF from
    both sidebands, hence the factor 2.
    """
    if not f_rf >= 1.0:
        raise NoiseError(f"F_rf of {f_rf!r} is below 1")
    if not n_if >= 0.0:
        raise NoiseError(f"IF noise of {n_if!r} V^2/Hz is negative")
    if not gain_v > 0.0:
        raise NoiseError(f"conversion gain of {gain_v!r} is not positive")
    return f_rf + n_if / (2.0 * gain_v ** 2 * source_density(temp_c, resistance))


def to_db(factor):
    if not factor > 0:
        raise NoiseError(f"noise factor {factor!r} is not positive")
    return 10.0 * math.log10(factor)


def largest(powers, count=5):
    """The count largest contributions, largest first, as (name, power)."""
    return sorted(powers.items(), key=lambda item: (-item[1], item[0]))[:count]
