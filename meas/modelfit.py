"""Parameters of the Verilog-A mixer model from block runs, and the model's own figures."""

import math
import re

import numpy as np
from scipy.optimize import brentq

from meas import switching, tones

RF, RF_LEAK, LO, IF = 5.22e9, 5.2e9, 2.6e9, 20e6
LOAD_OHMS, LOAD_FARADS = 2000.0, 1e-12
SQUARE_WAVE = 4.0 / math.pi
KNEE_MIN, KNEE_MAX = 0.5, 4.0

# the core's two-tone run and the model's IIP2 run: IF tones at 30 and 40 MHz, IM3 at 20 and 50, IM2 at 10
TWO_TONE_RF = (5.23e9, 5.24e9)
TWO_TONE_IF = (30e6, 40e6)
TWO_TONE_IM3 = (20e6, 50e6)
TWO_TONE_IM2 = 10e6

# the test current into the load and IF amplifier for its a3: IM3 at 19 and 22 MHz
CHAIN_IF = (20e6, 21e6)
CHAIN_IM3 = (19e6, 22e6)

# the IIP3 runs, model and transistors: tones 1 MHz apart on a 1 us window
IIP3_RF = (5.22e9, 5.221e9)
IIP3_IF = (20e6, 21e6)
IIP3_IM3 = (19e6, 22e6)

# the model check's IIP3 beside the transistors: tones 4 MHz apart on a 250 ns window
CHECK_RF = (5.22e9, 5.224e9)
CHECK_IF = (20e6, 24e6)
CHECK_IM3 = (16e6, 28e6)

# ports that the probed core adds, micromixer collectors, quad tails and top-quad collectors
PROBE_PORTS = ("mm_p", "mm_n", "tail_p", "tail_n", "quad_p", "quad_n")


class FitError(ValueError):
    pass


def probe_core(netlist):
    """Copy of subckt core as core_probe, with its micromixer and top-quad collectors on ports of their own.

    In the extracted core every npn13G2 whose collector is a quad tail belongs to the micromixer,
    and every one whose collector is out_p or out_n is a top-quad unit. In the schematic core the
    same nets are renamed on the micromixer and quad instances."""
    match = re.search(r"^\.subckt\s+core\s+(.*?)^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if match is None:
        raise FitError("no subckt core in the netlist")
    lines = match.group(0).splitlines()
    header, body = lines[0], lines[1:]
    if any(line.startswith("+") for line in body):
        raise FitError("continuation lines in subckt core are not handled")

    tails = {"tail_p": "mm_p", "tail_n": "mm_n"}
    outputs = {"out_p": "quad_p", "out_n": "quad_n"}
    moved = {name: 0 for name in (*tails.values(), *outputs.values())}
    result = [header.replace("core", "core_probe", 1) + " " + " ".join(PROBE_PORTS)]
    for line in body:
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            result.append(line)
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model, count = nodes[-1].lower(), len(nodes) - 1
        if model == "npn13g2":
            renames, positions = {**tails, **outputs}, [1]
        elif model == "micromixer":
            renames, positions = tails, range(1, count + 1)
        elif model == "quad":
            renames, positions = outputs, range(1, count + 1)
        else:
            renames, positions = {}, []
        for position in positions:
            if fields[position] in renames:
                fields[position] = renames[fields[position]]
                moved[fields[position]] += 1
        result.append(" ".join(fields) if positions else line)
    missing = [name for name, count in moved.items() if count == 0]
    if missing:
        raise FitError(f"no micromixer or top-quad collector found for {', '.join(missing)} in subckt core")
    return "\n".join(result) + "\n", moved


def load_impedance(frequency, ohms=LOAD_OHMS, farads=LOAD_FARADS):
    """The receiver's load across the IF pins, 2 kOhm parallel 1 pF unless told otherwise."""
    return 1.0 / (1.0 / ohms + 2j * math.pi * frequency * farads)


def _finite(name, value):
    if value is None:
        raise FitError(f"{name} is missing")
    if not np.all(np.isfinite(np.asarray(value))):
        raise FitError(f"{name} is not finite ({value})")
    return value


def _nonzero(name, value):
    _finite(name, value)
    if np.any(np.abs(value) == 0):
        raise FitError(f"{name} is zero")
    return value


def input_network(pin_voltage, pin_current, frequency):
    """Parallel r_in and c_in from the RF pin's admittance at one frequency."""
    admittance = _nonzero("pin current", pin_current) / _nonzero("pin voltage", pin_voltage)
    if admittance.real <= 0:
        raise FitError(f"RF input conductance {admittance.real:.4g} S is not positive")
    return 1.0 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def series_rc(impedance, frequency):
    """Series R and C of a capacitive port impedance."""
    _nonzero("LO port impedance", impedance)
    if impedance.real <= 0 or impedance.imag >= 0:
        raise FitError(f"LO port impedance {impedance:.4g} Ohm is not a resistance in series with a capacitance")
    return impedance.real, -1.0 / (2 * math.pi * frequency * impedance.imag)


def output_impedance(measured, frequency):
    """Differential IF output impedance from the impedance measured across the pins with the load in place."""
    inverse = 1.0 / _nonzero("IF impedance", measured) - 1.0 / load_impedance(frequency)
    return 1.0 / _nonzero("IF output admittance", inverse)


def output_network(measured, frequency):
    """Parallel r_out and c_out of the IF output, from the impedance measured with the load in place."""
    admittance = 1.0 / output_impedance(measured, frequency)
    if admittance.real <= 0 or admittance.imag < 0:
        raise FitError(f"IF output admittance {admittance:.4g} S is not a resistance in parallel with a capacitance")
    return 1.0 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def open_circuit(loaded, measured, frequency):
    """Open-circuit IF voltage (or transfer) from its value into the load and the impedance measured with the load."""
    output = output_impedance(measured, frequency)
    load = load_impedance(frequency)
    return loaded * (load + output) / load


def open_circuit_factor(r_out, c_out, frequency, load=None):
    """Open-circuit over loaded IF voltage of an output r_out parallel c_out into the load (the receiver's by default)."""
    load = load_impedance(frequency) if load is None else load
    output = 1.0 / (1.0 / r_out + 2j * math.pi * frequency * c_out)
    return abs(load + output) / abs(load)


def output_response(r_out, c_out, frequency):
    """Open-circuit pin voltage over the source voltage of the model's Norton output into r_out and c_out."""
    return 1.0 / (1.0 + 2j * np.pi * np.asarray(frequency) * r_out * c_out)


def if_pole(frequencies, transfer):
    """Low-frequency magnitude and pole of a single-pole fit to an IF transfer over a sweep.

    1 / |H|^2 of a single pole is a straight line in f^2, so the fit is linear least squares."""
    frequencies = np.asarray(_finite("IF frequencies", frequencies), dtype=float)
    magnitude = np.abs(np.asarray(_finite("IF transfer", transfer)))
    if frequencies.ndim != 1 or frequencies.shape != magnitude.shape or frequencies.size < 2:
        raise FitError("the IF sweep needs at least two points, as many frequencies as values")
    if np.any(magnitude == 0):
        raise FitError("the IF transfer is zero at a point of the sweep")
    slope, intercept = np.polyfit(frequencies ** 2, 1.0 / magnitude ** 2, 1)
    if intercept <= 0 or slope <= 0:
        raise FitError(f"the IF transfer does not fall like a single pole (1/|H|^2 = {intercept:.4g} + {slope:.4g} f^2)")
    return 1.0 / math.sqrt(intercept), math.sqrt(intercept / slope)


def _switching_fundamental(gain):
    """The 2LO fundamental of the switching, twice its gain, once the gain is one that switching can give."""
    if not (math.isfinite(gain) and gain > 0):
        raise FitError(f"switching gain {gain} is not positive")
    fundamental = 2.0 * gain
    if fundamental >= SQUARE_WAVE:
        raise FitError(f"switching gain {gain:.4g} is at or above that of hard switching ({SQUARE_WAVE / 2:.4g})")
    return fundamental


def _switching_argument(gain, knee):
    """a of g(a u_i) g(a u_q) whose 2LO fundamental is twice the switching gain, for one knee."""
    fundamental = _switching_fundamental(gain)
    return brentq(lambda a: switching.quad_product_fundamental(a, knee) - fundamental, 1e-6, 1e3, xtol=1e-10)


def switching_shape(gain, half_gain, half_ratio):
    """a_sw and knee of the model's g(a u_i) g(a u_q), and its 2LO fundamental s1.

    gain is the switching gain at the fitted LO and half_gain the one at half_ratio of its amplitude.
    The fundamental at the fitted LO is twice the gain, which sets a for each knee, and the knee
    is then the one whose fundamental falls by half_gain / gain at half_ratio of the drive."""
    for name, value in (("switching gain", gain), ("switching gain at the lower LO", half_gain),
                        ("LO ratio", half_ratio)):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} {value} is not positive")
    fundamental = _switching_fundamental(gain)
    if half_ratio >= 1.0:
        raise FitError(f"the lower LO is not lower ({half_ratio:.4g} of the fitted one)")
    target = half_gain / gain

    def falls(knee):
        a = _switching_argument(gain, knee)
        return switching.quad_product_fundamental(half_ratio * a, knee) / fundamental - target

    # a tanh product that fits exactly leaves falls(1) at the solver's rounding, either side of zero
    low, high = falls(KNEE_MIN), falls(KNEE_MAX)
    if low < 0 or high > 0:
        raise FitError(f"the gain at the lower LO ({target:.4f} of the fitted) is outside what knees {KNEE_MIN:g} to "
                       f"{KNEE_MAX:g} give ({low + target:.4f} to {high + target:.4f})")
    if abs(falls(1.0)) <= 1e-9:
        return _switching_argument(gain, 1.0), 1.0, fundamental
    knee = brentq(falls, KNEE_MIN, KNEE_MAX, xtol=1e-6)
    return _switching_argument(gain, knee), knee, fundamental


def tanh_shape(gain):
    """a_sw, knee and s1 of a plain tanh product (knee 1) from the switching gain at the fitted LO alone.

    For a model that only ever runs at the fitted LO, where the knee leaves the conversion gain alone."""
    return _switching_argument(gain, 1.0), 1.0, 2.0 * gain


def cubic_coefficient(fundamentals, im3, input_peak):
    """a3 of y = x + a3 x^3 as a phasor, from the output tones of a two-tone run and the input per tone.

    fundamentals are the output phasors of the tones at f1 and f2, im3 those at 2 f1 - f2 and 2 f2 - f1.
    Each IM3 is turned back by its own reference phase (2 phi1 - phi2 and 2 phi2 - phi1), so a memoryless
    compressing term is real and negative, and the two sides are averaged."""
    fund_1, fund_2 = (_nonzero("fundamental tone", value) for value in fundamentals)
    low, high = (_nonzero("IM3 tone", value) for value in im3)
    turned = 0.5 * (low * abs(fund_1) ** 2 * abs(fund_2) / (fund_1 ** 2 * fund_2.conjugate())
                    + high * abs(fund_2) ** 2 * abs(fund_1) / (fund_2 ** 2 * fund_1.conjugate()))
    fundamental = 0.5 * (abs(fund_1) + abs(fund_2))
    return 4.0 / 3.0 * turned / fundamental / _nonzero("input peak", input_peak) ** 2


def real_cubic(a3):
    """The model's real a3: the size of the phasor, with the sign of its real part."""
    _nonzero("a3", a3)
    return math.copysign(abs(a3), complex(a3).real)


def cascade_cubic(stages):
    """a3 of a chain referred to its input, from (a3, gain ahead of the stage) for each stage.

    A stage whose own a3 is per unit of its input squared adds a3 times the square of the gain ahead."""
    total = 0.0
    for a3, gain in stages:
        total += _finite("stage a3", a3) * _nonzero("gain ahead of a stage", gain) ** 2
    return total


def check_transfer(name, measured, reference, tolerance=0.1):
    """Raise unless a transfer measured in one run is within tolerance of the same transfer from another."""
    error = abs(_finite(name, measured) / _nonzero(f"{name} reference", reference) - 1.0)
    if error > tolerance:
        raise FitError(f"{name} {measured:.4g} differs from {reference:.4g} by {100 * error:.1f}%")


def tone_product(phasors):
    """X2 conj(X1) of the phasors at f1 and f2, which a square law a2 x^2 turns into a2 X2 conj(X1) at f2 - f1."""
    tone_1, tone_2 = (complex(_nonzero("input peak", value)) for value in phasors)
    return tone_2 * tone_1.conjugate()


def square_coefficient(im2, inputs):
    """IM2 phasor at f2 - f1 over the tone product of the run's own inputs at f1 and f2.

    This is a2 with its own phase, and the start phases of the run's tones drop out."""
    return complex(_finite("IM2 tone", im2)) / tone_product(inputs)


def square_paths(paths):
    """a2 as the phasor sum of its paths, each a product of complex factors."""
    if not paths:
        raise FitError("no a2 paths")
    total = 0j
    for path in paths:
        if not path:
            raise FitError("an a2 path without factors")
        product = 1.0 + 0j
        for factor in path:
            product *= _finite("a2 path factor", factor)
        total += product
    return total


def leakage_current(pin_leak, input_admittance, source_impedance):
    """g_leak of the model's rf-pin current g_leak u_i u_q, whose 2LO amplitude is g_leak / 2."""
    total = input_admittance + 1.0 / _nonzero("source impedance", source_impedance)
    return 2.0 * abs(_finite("2LO at the pin", pin_leak)) * abs(total)


def self_mixing(g_c, g_leak, r_in, c_in, source_impedance, frequency=RF_LEAK):
    """Open-circuit IF offset that the model makes from its own 2LO leakage.

    The leakage current g_leak u_i u_q develops -g_leak / 2 Re(Z) of 2LO at the pin in phase with the
    switching, where Z is the pin's own r_in and c_in against the source, and the conversion
    2 g_c s / s1 brings it to DC."""
    admittance = 1.0 / r_in + 2j * math.pi * frequency * c_in + 1.0 / _nonzero("source impedance", source_impedance)
    return -0.5 * g_c * _finite("g_leak", g_leak) * (1.0 / admittance).real


def self_square(a3, self_offset):
    """IM2 per V2 conj(V1) that the model makes itself, its a3 acting on the RF tones and its own 2LO leakage.

    In v^3 the leakage and the two tones give 2 f_lo + f2 - f1 and 2 f_lo - f2 + f1, which the switching
    brings to f2 - f1 as 3 a3 times the offset that the same leakage mixes down (self_mixing)."""
    return 3.0 * _finite("a3", a3) * _finite("self-mixing offset", self_offset)


def conversion_gain(gm, switching_gain, transimpedance, open_factor):
    """g_c, RF pin volts to open-circuit IF volts, as a product of the block figures."""
    for name, value in (("gm", gm), ("switching gain", switching_gain),
                        ("transimpedance", transimpedance), ("open-circuit factor", open_factor)):
        if not value > 0 or not math.isfinite(value):
            raise FitError(f"{name} {value} is not positive")
    return gm * switching_gain * transimpedance * open_factor


def available_dbm(emf_peak, source_ohms=50.0):
    """Power that a generator of this EMF peak delivers into a matched load."""
    # half the EMF lies across a matched load
    return tones.dbm(0.5 * _nonzero("generator EMF", emf_peak), source_ohms)


def intercept_dbm(input_dbm, fundamental, product, order):
    """Input intercept of an order-n product from output amplitudes at one input power per tone."""
    fundamental, product = abs(_nonzero("fundamental", fundamental)), abs(_nonzero(f"IM{order} tone", product))
    return input_dbm + 20.0 * math.log10(fundamental / product) / (order - 1)


def iip3_dbm(input_dbm, fundamentals, im3):
    """Worst of the two IM3 sides."""
    fund = 0.5 * sum(abs(value) for value in fundamentals)
    return min(intercept_dbm(input_dbm, fund, product, 3) for product in im3)


def iip2_dbm(input_dbm, fundamentals, im2):
    fund = 0.5 * sum(abs(value) for value in fundamentals)
    return intercept_dbm(input_dbm, fund, im2, 2)
