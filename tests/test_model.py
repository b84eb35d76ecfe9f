import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from meas import rawfile, tones
from meas.switching import quad_product_fundamental

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "impari.va"
DECK = Path(__file__).parent / "cases" / "model" / "bench.sp"

# Every tone sits on a 10 MHz bin of the window after the LO port has settled
START, STOP = 10e-9, 110e-9
STEP = 1e-12
VDD, VIREF = 3.3, 0.7

# Deliberately off the model's defaults, so a parameter that is not read shows up
BASE = dict(
    a_lo=0.3, f_lo=2.6e9, r_lo=55.0, c_lo=1.1e-12, a_sw=3.0, knee=1.0,
    r_in=60.0, c_in=80e-15, g_leak=0.0, f_block=50e6,
    g_c=5.0, a2=0.0, a3=0.0, v_off=0.0,
    f_if=2e9, r_out=500.0, c_out=0.0, v_cm=1.2, r_cm=20e3, i_dd=2.5e-3, r_ref=7e3,
    lo_amp=0.3, rf_dc=0.0, rf1_amp=0.01, rf1_freq=5.22e9, rf2_amp=0.0, rf2_freq=5.23e9, r_load=2e3,
)

# Two tones at 5.22 and 5.23 GHz put the IF at 20 and 30 MHz and IM3 at 10 and 40 MHz.
# a2 stays 0 there because it would put f2 - f1 on the 10 MHz IM3 bin.
TWO_TONE = dict(a_sw=6.0, rf1_amp=0.05, rf2_amp=0.05)

CASES = {
    "soft": dict(a_sw=0.8),
    "hard": dict(a_sw=6.0),
    "knee": dict(a_sw=2.5, knee=1.3),
    "knee_half_lo": dict(a_sw=2.5, knee=1.3, lo_amp=0.15),
    "tanh_half_lo": dict(a_sw=2.5, lo_amp=0.15),
    "gain_low": dict(g_c=0.8),
    "gain_high": dict(g_c=3.0),
    "lo_2g5": dict(f_lo=2.5e9, rf1_freq=5.02e9, a_sw=1.5, g_leak=-3e-4),
    "if_port": dict(f_if=60e6, c_out=1.5e-12, r_out=4e3, r_cm=300.0),
    "compressive": dict(TWO_TONE, a3=-10.0),
    "expansive": dict(TWO_TONE, a3=10.0),
    "dc_at_pin": dict(a3=-26.0, rf_dc=0.1),
    "ports": dict(g_leak=2e-4, a2=2.0, v_off=5e-3, rf1_amp=0.1),
}


def parameters(case):
    values = dict(BASE, **CASES[case])
    values["s1"] = quad_product_fundamental(values["a_sw"], values["knee"])
    return values


def divider(values, frequency=0.0):
    """IF pins over v_oc: the IF pole, then a Norton source v_oc / r_out into r_out, c_out and the load."""
    output = 1.0 / (1.0 / values["r_out"] + 2j * np.pi * frequency * values["c_out"])
    pole = 1.0 / (1.0 + 1j * frequency / values["f_if"])
    return pole / values["r_out"] / (1.0 / output + 1.0 / values["r_load"])


def block(values, frequency):
    """The DC block ahead of the conversion, a first-order high pass."""
    ratio = 1j * frequency / values["f_block"]
    return ratio / (1.0 + ratio)


def switching(values):
    """2LO fundamental of the switching at the LO of the case, over that at a_lo."""
    drive = values["a_sw"] * values["lo_amp"] / values["a_lo"]
    return quad_product_fundamental(drive, values["knee"]) / values["s1"]


def expected_if(values, rf, amplitude):
    intermediate = rf - 2.0 * values["f_lo"]
    return (values["g_c"] * amplitude * switching(values) * block(values, rf)
            * divider(values, intermediate))


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH; the model tests compile model/impari.va with it")
    folder = tmp_path_factory.mktemp("osdi")
    target = folder / "impari.osdi"
    result = subprocess.run(["openvaf", str(MODEL), "-o", str(target)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert target.is_file(), result.stdout + result.stderr
    return target


@pytest.fixture(scope="module")
def plots(osdi, tmp_path_factory, ngspice_run):
    folders = {}
    for case in CASES:
        folder = tmp_path_factory.mktemp(f"model_{case}")
        shutil.copy(osdi, folder)
        (folder / "params.spice").write_text(
            "".join(f".param {name}={value!r}\n" for name, value in parameters(case).items()))
        folders[case] = folder

    # one ngspice thread per run, the runs side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {case: pool.submit(ngspice_run, folder, DECK, ["model.raw"]) for case, folder in folders.items()}
        for job in jobs.values():
            job.result()
    return {case: rawfile.read_one(folder / "model.raw") for case, folder in folders.items()}


def if_phasors(plot, frequencies):
    difference = plot["v(if_p)"] - plot["v(if_n)"]
    return tones.phasors(plot.scale, difference, frequencies, START, STOP, STEP)


def if_frequency(values, rf):
    return rf - 2.0 * values["f_lo"]


def drawn(plot, source, frequency):
    """Phasor of the current the model draws from a source's positive node."""
    return -tones.phasor(plot.scale, plot[f"i({source})"], frequency, START, STOP, STEP)


def close(measured, expected, tolerance=1e-2):
    """Complex agreement, so a swapped sign fails as surely as a wrong factor."""
    return abs(measured / expected - 1.0) < tolerance


# Conversion gain
@pytest.mark.parametrize("case", ["soft", "hard", "knee", "gain_low", "gain_high", "lo_2g5", "if_port"])
def test_if_amplitude(plots, case):
    values = parameters(case)
    (measured,) = if_phasors(plots[case], [if_frequency(values, values["rf1_freq"])])

    # A sine RF times the sine 2LO fundamental gives a cosine IF, a positive real phasor
    # before the DC block, the IF pole and the output network turn it
    expected = expected_if(values, values["rf1_freq"], values["rf1_amp"])
    assert close(measured, expected), f"IF {measured:.6g} V, expected {expected:.6g} V"


@pytest.mark.parametrize("numerator, denominator", [("gain_low", "gain_high"), ("gain_high", "gain_low")])
def test_if_scales_with_gain(plots, numerator, denominator):
    first, second = parameters(numerator), parameters(denominator)
    (top,) = if_phasors(plots[numerator], [if_frequency(first, first["rf1_freq"])])
    (bottom,) = if_phasors(plots[denominator], [if_frequency(second, second["rf1_freq"])])
    assert close(top / bottom, first["g_c"] / second["g_c"], 1e-3)


# LO drive
@pytest.mark.parametrize("half, full", [("knee_half_lo", "knee"), ("tanh_half_lo", "soft")])
def test_half_lo_amplitude(plots, half, full):
    values = parameters(half)
    (measured,) = if_phasors(plots[half], [if_frequency(values, values["rf1_freq"])])
    expected = expected_if(values, values["rf1_freq"], values["rf1_amp"])
    assert close(measured, expected), f"IF {measured:.6g} V, expected {expected:.6g} V"

    # the knee sharpens the fall: at half the LO it falls further than a tanh product of the same s1
    fall = switching(values)
    assert fall < 1.0
    if values["knee"] > 1:
        plain = brentq(lambda a: quad_product_fundamental(a) - values["s1"], 0.1, 50.0)
        assert fall < quad_product_fundamental(0.5 * plain) / values["s1"] - 0.02


def test_common_mode_legs_leave_the_difference_alone(plots):
    # r_cm of 300 Ohm would take half of a 2k load if the legs lay across the pins
    values = parameters("if_port")
    assert values["r_cm"] < values["r_load"]
    (measured,) = if_phasors(plots["if_port"], [if_frequency(values, values["rf1_freq"])])
    assert close(measured, expected_if(values, values["rf1_freq"], values["rf1_amp"]))


def test_dc_at_the_pin_leaves_the_gain_alone(plots):
    # 0.1 V ahead of a3 = -26 would scale the gain by 1 + 3 a3 0.01, about 0.22
    values = parameters("dc_at_pin")
    (measured,) = if_phasors(plots["dc_at_pin"], [if_frequency(values, values["rf1_freq"])])
    amplitude = values["rf1_amp"] * abs(block(values, values["rf1_freq"]))
    bent = 1.0 + 0.75 * values["a3"] * amplitude ** 2
    assert close(measured, expected_if(values, values["rf1_freq"], values["rf1_amp"]) * bent)


# Third-order nonlinearity
@pytest.mark.parametrize("case", ["compressive", "expansive"])
def test_two_tone(plots, case):
    values = parameters(case)
    f1, f2 = values["rf1_freq"], values["rf2_freq"]
    low, high = 2.0 * f1 - f2, 2.0 * f2 - f1
    fund1, fund2, im3_low, im3_high = if_phasors(
        plots[case], [if_frequency(values, rf) for rf in (f1, f2, low, high)])

    amplitude, a3 = values["rf1_amp"], values["a3"]
    gain = values["g_c"] * switching(values)
    first, second = amplitude * block(values, f1), amplitude * block(values, f2)

    # Each fundamental carries 3/4 a3 V^3 from itself and 3/2 a3 V^3 from the other tone
    expected_fund = [gain * tone * (1.0 + 2.25 * a3 * abs(tone) ** 2) * divider(values, if_frequency(values, rf))
                     for tone, rf in ((first, f1), (second, f2))]
    expected_im3 = [gain * 0.75 * a3 * product * divider(values, if_frequency(values, rf))
                    for product, rf in ((first ** 2 * second.conjugate(), low),
                                        (second ** 2 * first.conjugate(), high))]
    assert close(fund1, expected_fund[0])
    assert close(fund2, expected_fund[1])
    assert close(im3_low, expected_im3[0])
    assert close(im3_high, expected_im3[1])

    assert np.sign((im3_low / fund1).real) == np.sign(a3)
    assert (abs(fund1) < abs(gain * amplitude * divider(values, if_frequency(values, f1)))) == (a3 < 0)


# Ports, leakage and DC
@pytest.mark.parametrize("case", ["ports", "lo_2g5"])
def test_leakage_at_2lo(plots, case):
    values = parameters(case)
    current = drawn(plots[case], "vrf1", 2.0 * values["f_lo"])

    # u_i u_q is sin(2 theta) / 2 for a sine LO, whose phasor is -j / 2
    assert abs(current) == pytest.approx(abs(values["g_leak"]) / 2.0, rel=1e-2)
    assert close(current, -0.5j * values["g_leak"])


def test_rf_input(plots):
    values = parameters("ports")
    frequency = values["rf1_freq"]
    current = drawn(plots["ports"], "vrf1", frequency)
    admittance = 1.0 / values["r_in"] + 2j * np.pi * frequency * values["c_in"]
    assert close(current, -1j * values["rf1_amp"] * admittance)


@pytest.mark.parametrize("case", ["ports", "lo_2g5"])
def test_lo_port(plots, case):
    values = parameters(case)
    frequency = values["f_lo"]
    current = drawn(plots[case], "vlo", frequency)
    impedance = values["r_lo"] + 1.0 / (2j * np.pi * frequency * values["c_lo"])
    assert close(current, -1j * values["a_lo"] / impedance)


def test_if_dc(plots):
    values = parameters("ports")
    plot = plots["ports"]
    difference = tones.mean(plot.scale, plot["v(if_p)"] - plot["v(if_n)"], START, STOP)
    common = tones.mean(plot.scale, (plot["v(if_p)"] + plot["v(if_n)"]) / 2.0, START, STOP)
    tone = values["rf1_amp"] * abs(block(values, values["rf1_freq"]))
    expected = (values["v_off"] + values["a2"] * tone ** 2 / 2.0) * divider(values).real
    assert difference == pytest.approx(expected, rel=1e-2)
    assert common == pytest.approx(values["v_cm"], rel=1e-3)


def test_supply_and_reference(plots):
    values = parameters("ports")
    plot = plots["ports"]
    supply = -tones.mean(plot.scale, plot["i(vdd)"], START, STOP)
    reference = -tones.mean(plot.scale, plot["i(viref)"], START, STOP)
    assert supply == pytest.approx(values["i_dd"], rel=1e-3)
    assert reference == pytest.approx(VIREF / values["r_ref"], rel=1e-3)
