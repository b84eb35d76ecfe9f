"""Parameters of the Verilog-A mixer model from block runs, and the model's own figures."""

import math
import re

import numpy as np

from meas import switching, tones

BOLTZMANN_OVER_Q = 8.617333262e-5
RF, RF_LEAK, LO, IF = 5.22e9, 5.2e9, 2.6e9, 20e6
LOAD_OHMS, LOAD_FARADS = 2000.0, 1e-12

# the transistor two-tone run: IF tones at 30 and 40 MHz, IM3 at 20 and 50, IM2 at 10
TWO_TONE_RF = (5.23e9, 5.24e9)
TWO_TONE_IF = (30e6, 40e6)
TWO_TONE_IM3 = (20e6, 50e6)
TWO_TONE_IM2 = 10e6

# the model's IIP3 run: tones 1 MHz apart on a 1 us window
IIP3_RF = (5.22e9, 5.221e9)
IIP3_IF = (20e6, 21e6)
IIP3_IM3 = (19e6, 22e6)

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


def load_impedance(frequency):
    """The receiver's load across the IF pins, 2 kOhm parallel 1 pF."""
    return 1.0 / (1.0 / LOAD_OHMS + 2j * math.pi * frequency * LOAD_FARADS)


def _finite(name, value):
    if not np.all(np.isfinite(np.asarray(value))):
        raise FitError(f"{name} is not finite ({value})")
    return value


def _nonzero(name, value):
    _finite(name, value)
    if abs(value) == 0:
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


def output_resistance(measured, frequency):
    """IF output resistance from the differential impedance measured across the pins with the load in place."""
    inverse = 1.0 / _nonzero("IF impedance", measured) - 1.0 / load_impedance(frequency)
    output = 1.0 / _nonzero("IF output admittance", inverse)
    if output.real <= 0:
        raise FitError(f"IF output resistance {output.real:.4g} Ohm is not positive")
    return output.real


def open_circuit_factor(r_out, frequency, r_cm):
    """Open-circuit over loaded IF voltage for the model's Norton output.

    The model's two common-mode legs lie in series across the pins, so they join the load."""
    load = 1.0 / (1.0 / load_impedance(frequency) + 1.0 / (2.0 * r_cm))
    return abs(load + r_out) / abs(load)


def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_Q * (temperature_c + 273.15)


def switching_shape(lo_i_peak, lo_q_peak, temperature_c):
    """k_sw of tanh(k u_i u_q) from the LO peaks at the quad bases, and its 2LO fundamental s1.

    For small drive tanh(a_i cos) tanh(a_q sin) is a_i a_q cos sin, with a = peak / (2 V_T), so
    k = a_i a_q matches it there and both tend to a square wave for large drive."""
    vt = thermal_voltage(temperature_c)
    k_sw = (_nonzero("LO I peak", lo_i_peak) / (2 * vt)) * (_nonzero("LO Q peak", lo_q_peak) / (2 * vt))
    return k_sw, switching.fundamental(k_sw)


def cubic_coefficient(fundamentals, im3, pin_peak):
    """a3 of y = v + a3 v^3 from the IF tones of a two-tone run and the pin voltage per tone.

    fundamentals are the IF phasors of the tones at f1 and f2, im3 those at 2 f1 - f2 and 2 f2 - f1.
    The sign is the phase of the lower IM3 against 2 phi1 - phi2: in phase for an expanding term."""
    fund_1, fund_2 = (_nonzero("IF tone", value) for value in fundamentals)
    low, high = (_nonzero("IM3 tone", value) for value in im3)
    ratio = 0.5 * (abs(low) + abs(high)) / (0.5 * (abs(fund_1) + abs(fund_2)))
    reference = fund_1 ** 2 * fund_2.conjugate() / (abs(fund_1) ** 2 * abs(fund_2))
    sign = 1.0 if (low / reference).real > 0 else -1.0
    return sign * 4.0 / 3.0 * ratio / _nonzero("pin peak", pin_peak) ** 2


def square_coefficient(im2, pin_peaks, open_factor):
    """a2 of the model's IF term a2 v^2, in open-circuit volts per volt squared.

    The two tones' cross product a2 v1 v2 lands at f2 - f1 at the IF; open_factor refers the
    loaded IM2 back to the model's open-circuit source at that frequency."""
    peak_1, peak_2 = (_nonzero("pin peak", value) for value in pin_peaks)
    return abs(_finite("IM2 tone", im2)) * open_factor / (peak_1 * peak_2)


def leakage_current(pin_leak, input_admittance, source_impedance):
    """g_leak of the model's rf-pin current g_leak u_i u_q, whose 2LO amplitude is g_leak / 2."""
    total = input_admittance + 1.0 / _nonzero("source impedance", source_impedance)
    return 2.0 * abs(_finite("2LO at the pin", pin_leak)) * abs(total)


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
