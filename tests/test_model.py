import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from meas import rawfile, tones
from meas.switching import fundamental

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "impari.va"
DECK = Path(__file__).parent / "cases" / "model" / "bench.sp"

# Every tone sits on a 10 MHz bin of the window after the LO port has settled
START, STOP = 10e-9, 110e-9
STEP = 1e-12
VDD, VIREF = 3.3, 0.7

# Deliberately off the model's defaults, so a parameter that is not read shows up
BASE = dict(
    a_lo=0.3, f_lo=2.6e9, r_lo=55.0, c_lo=1.1e-12, k_sw=10.0,
    r_in=60.0, c_in=80e-15, g_leak=0.0,
    g_c=5.0, a2=0.0, a3=0.0, v_off=0.0,
    r_out=500.0, v_cm=1.2, r_cm=20e3, i_dd=2.5e-3, r_ref=7e3,
    rf1_amp=0.01, rf1_freq=5.22e9, rf2_amp=0.0, rf2_freq=5.23e9, r_load=2e3,
)

# Two tones at 5.22 and 5.23 GHz put the IF at 20 and 30 MHz and IM3 at 10 and 40 MHz.
# a2 stays 0 there because it would put f2 - f1 on the 10 MHz IM3 bin.
TWO_TONE = dict(k_sw=40.0, rf1_amp=0.05, rf2_amp=0.05)

CASES = {
    "soft": dict(k_sw=2.0),
    "hard": dict(k_sw=40.0),
    "gain_low": dict(g_c=0.8),
    "gain_high": dict(g_c=3.0),
    "lo_2g5": dict(f_lo=2.5e9, rf1_freq=5.02e9, k_sw=2.0, g_leak=-3e-4),
    "compressive": dict(TWO_TONE, a3=-10.0),
    "expansive": dict(TWO_TONE, a3=10.0),
    "ports": dict(g_leak=2e-4, a2=2.0, v_off=5e-3, rf1_amp=0.1),
}


def parameters(case):
    values = dict(BASE, **CASES[case])
    values["s1"] = fundamental(values["k_sw"])
    return values


def divider(values):
    """IF pins over the open-circuit IF, with the two r_cm legs across the load."""
    load = 1.0 / (1.0 / values["r_load"] + 1.0 / (2.0 * values["r_cm"]))
    return load / (load + values["r_out"])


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
    with ThreadPoolExecutor(max_workers=4) as pool:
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
@pytest.mark.parametrize("case", ["soft", "hard", "gain_low", "gain_high", "lo_2g5"])
def test_if_amplitude(plots, case):
    values = parameters(case)
    (measured,) = if_phasors(plots[case], [if_frequency(values, values["rf1_freq"])])

    # A sine RF times the sine 2LO fundamental gives a cosine IF, a positive real phasor
    expected = values["g_c"] * values["rf1_amp"] * divider(values)
    assert close(measured, expected), f"IF {measured:.6g} V, expected {expected:.6g} V"


@pytest.mark.parametrize("numerator, denominator", [("gain_low", "gain_high"), ("gain_high", "gain_low")])
def test_if_scales_with_gain(plots, numerator, denominator):
    first, second = parameters(numerator), parameters(denominator)
    (top,) = if_phasors(plots[numerator], [if_frequency(first, first["rf1_freq"])])
    (bottom,) = if_phasors(plots[denominator], [if_frequency(second, second["rf1_freq"])])
    assert close(top / bottom, first["g_c"] / second["g_c"], 1e-3)


# Third-order nonlinearity
@pytest.mark.parametrize("case", ["compressive", "expansive"])
def test_two_tone(plots, case):
    values = parameters(case)
    f1, f2 = values["rf1_freq"], values["rf2_freq"]
    low, high = 2.0 * f1 - f2, 2.0 * f2 - f1
    fund1, fund2, im3_low, im3_high = if_phasors(
        plots[case], [if_frequency(values, rf) for rf in (f1, f2, low, high)])

    amplitude, a3 = values["rf1_amp"], values["a3"]
    gain = values["g_c"] * divider(values)

    # Each fundamental carries 3/4 a3 V^3 from itself and 3/2 a3 V^3 from the other tone
    expected_fund = gain * amplitude * (1.0 + 2.25 * a3 * amplitude ** 2)
    expected_im3 = gain * 0.75 * a3 * amplitude ** 3
    assert close(fund1, expected_fund)
    assert close(fund2, expected_fund)
    assert close(im3_low, expected_im3)
    assert close(im3_high, expected_im3)

    assert abs(im3_low) == pytest.approx(0.75 * abs(a3) * amplitude ** 3 * gain, rel=1e-2)
    assert np.sign((im3_low / fund1).real) == np.sign(a3)
    assert (abs(fund1) < gain * amplitude) == (a3 < 0)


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
    expected = (values["v_off"] + values["a2"] * values["rf1_amp"] ** 2 / 2.0) * divider(values)
    assert difference == pytest.approx(expected, rel=1e-2)
    assert common == pytest.approx(values["v_cm"], rel=1e-3)


def test_supply_and_reference(plots):
    values = parameters("ports")
    plot = plots["ports"]
    supply = -tones.mean(plot.scale, plot["i(vdd)"], START, STOP)
    reference = -tones.mean(plot.scale, plot["i(viref)"], START, STOP)
    assert supply == pytest.approx(values["i_dd"], rel=1e-3)
    assert reference == pytest.approx(VIREF / values["r_ref"], rel=1e-3)
