import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import modelfit, rawfile, switching, tones

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "fit"
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402


# probed core

def test_probe_core_moves_collectors():
    text, moved = modelfit.probe_core((CASES / "core.spice").read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] and line[0] in "XxCc."}
    assert text.splitlines()[0].split()[1:] == ["core_probe", "rf_in", "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n",
                                                "vb_cb", "out_p", "out_n", "vdd", "vss", *modelfit.PROBE_PORTS]
    assert lines["Xmm_XQ11_1"][1] == "mm_p"
    assert lines["X27"][1] == "mm_n"
    assert lines["Xqq_XQA1"][1] == "quad_p"
    assert lines["X30"][1] == "quad_n"

    # quad emitters, the load and the wire capacitance stay where they were
    assert lines["Xqi_XQA1"][1:4] == ["mid_p", "lo_i_p", "tail_p"]
    assert lines["X1"][1:3] == ["vdd", "out_p"]
    assert lines["Cw0"][1:3] == ["tail_p", "out_p"]
    assert moved == {"mm_p": 1, "mm_n": 1, "quad_p": 1, "quad_n": 1}


def test_probe_core_of_the_schematic():
    text, moved = modelfit.probe_core((ROOT / "spice" / "core.spice").read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] and line[0] in "xX"}
    assert lines["xmm"][1:4] == ["rf_in", "mm_p", "mm_n"]
    assert lines["xqi"][1:3] == ["tail_p", "tail_n"]
    assert lines["xqi"][5:7] == ["mid_p", "mid_n"]
    assert lines["xqq"][5:7] == ["quad_p", "quad_n"]
    assert lines["xload"][1:3] == ["out_p", "out_n"]
    assert moved == {"mm_p": 1, "mm_n": 1, "quad_p": 1, "quad_n": 1}


def test_probe_core_refuses_a_core_without_micromixer():
    with pytest.raises(modelfit.FitError, match="mm_p, mm_n"):
        modelfit.probe_core((CASES / "no_tail.spice").read_text())


def test_probe_core_refuses_a_netlist_without_core():
    with pytest.raises(modelfit.FitError, match="no subckt core"):
        modelfit.probe_core(".subckt ifamp a b\nr1 a b 1k\n.ends\n")


# ports, read back from a simulated network

@pytest.fixture(scope="module")
def port_folder(tmp_path_factory, ngspice_run):
    return ngspice_run(tmp_path_factory.mktemp("fit_ports"), CASES / "rc_port.sp", ["port_rf.raw", "port_lo.raw"])


def test_input_network_from_ac(port_folder):
    plot = rawfile.read_one(port_folder / "port_rf.raw", "ac")
    pin_v = bench.at(plot, "v(pin_v)", modelfit.RF)
    pin_i = bench.at(plot, "i(pin_i)", modelfit.RF)
    r_in, c_in = modelfit.input_network(pin_v, pin_i, modelfit.RF)
    assert r_in == pytest.approx(80.0, rel=1e-3)
    assert c_in == pytest.approx(0.25e-12, rel=1e-3)


def test_series_rc_from_ac(port_folder):
    plot = rawfile.read_one(port_folder / "port_lo.raw", "ac")
    r_lo, c_lo = modelfit.series_rc(bench.at(plot, "lo_v", modelfit.LO), modelfit.LO)
    assert r_lo == pytest.approx(47.0, rel=1e-3)
    assert c_lo == pytest.approx(1.2e-12, rel=1e-3)


def test_ac_point_must_exist(port_folder):
    plot = rawfile.read_one(port_folder / "port_lo.raw", "ac")
    with pytest.raises(bench.BenchError, match="not a point"):
        bench.at(plot, "lo_v", modelfit.RF)


def test_ports_refuse_the_wrong_sign():
    with pytest.raises(modelfit.FitError, match="conductance"):
        modelfit.input_network(1.0, -0.01 + 0.002j, modelfit.RF)
    with pytest.raises(modelfit.FitError, match="capacitance"):
        modelfit.series_rc(47.0 + 30j, modelfit.LO)


# IF output

def parallel(*impedances):
    return 1.0 / sum(1.0 / value for value in impedances)


def rc(r, c, frequency):
    return parallel(r, 1.0 / (2j * math.pi * frequency * c))


def test_output_network_from_the_loaded_impedance():
    load = modelfit.load_impedance(modelfit.IF)
    measured = parallel(rc(15e3, 480e-15, modelfit.IF), load)
    r_out, c_out = modelfit.output_network(measured, modelfit.IF)
    assert r_out == pytest.approx(15e3, rel=1e-9)
    assert c_out == pytest.approx(480e-15, rel=1e-9)
    assert modelfit.output_impedance(measured, modelfit.IF) == pytest.approx(rc(15e3, 480e-15, modelfit.IF))


def test_output_network_refuses_an_inductive_or_active_output():
    load = modelfit.load_impedance(modelfit.IF)
    inductive = parallel(15e3 + 0j, 2j * math.pi * modelfit.IF * 1e-6, load)
    with pytest.raises(modelfit.FitError, match="parallel"):
        modelfit.output_network(inductive, modelfit.IF)
    with pytest.raises(modelfit.FitError, match="parallel"):
        modelfit.output_network(parallel(-15e3 + 0j, load), modelfit.IF)
    with pytest.raises(modelfit.FitError):
        modelfit.output_network(float("nan"), modelfit.IF)


def test_open_circuit_of_a_known_source():
    # 1 V behind 15k || 480 fF into 2k || 1 pF
    frequency = modelfit.IF
    output, load = rc(15e3, 480e-15, frequency), modelfit.load_impedance(frequency)
    loaded = load / (load + output)
    measured = parallel(output, load)
    assert modelfit.open_circuit(loaded, measured, frequency) == pytest.approx(1.0)
    assert modelfit.open_circuit_factor(15e3, 480e-15, frequency) == pytest.approx(abs(1.0 / loaded))

    # a 2k source into a 2k load halves the voltage, at DC or into a load given
    assert modelfit.open_circuit_factor(2000.0, 0.0, 0.0) == pytest.approx(2.0, rel=1e-12)
    assert modelfit.open_circuit_factor(2000.0, 1e-12, 0.0, load=10e3) == pytest.approx(1.2, rel=1e-12)


def test_output_response_of_the_norton_output():
    # the corner of 10k and 1 pF is 15.9 MHz, where the response is 1 / (1 + j)
    corner = 1.0 / (2 * math.pi * 10e3 * 1e-12)
    assert modelfit.output_response(10e3, 1e-12, corner) == pytest.approx(1.0 / (1.0 + 1j))
    assert modelfit.output_response(10e3, 0.0, corner) == pytest.approx(1.0)


def test_if_pole_of_a_single_pole():
    frequencies = np.arange(1, 41) * 1e6
    transfer = 25e3 / (1 + 1j * frequencies / 30e6)
    gain, pole = modelfit.if_pole(frequencies, transfer)
    assert gain == pytest.approx(25e3, rel=1e-9)
    assert pole == pytest.approx(30e6, rel=1e-9)
    _, double = modelfit.if_pole(frequencies, 25e3 / (1 + 1j * frequencies / 60e6))
    assert double == pytest.approx(60e6, rel=1e-9)


@pytest.mark.parametrize("transfer, match", [
    (lambda f: 1e3 * (1 + 1j * f / 30e6), "single pole"),
    (lambda f: np.where(f > 10e6, 0.0, 1e3 + 0j), "zero"),
    (lambda f: np.full(f.shape, np.nan), "not finite"),
])
def test_if_pole_refuses_a_rising_empty_or_broken_sweep(transfer, match):
    frequencies = np.arange(1, 41) * 1e6
    with pytest.raises(modelfit.FitError, match=match):
        modelfit.if_pole(frequencies, transfer(frequencies))


def test_if_pole_needs_a_sweep():
    with pytest.raises(modelfit.FitError, match="two points"):
        modelfit.if_pole([20e6], [1e3])
    with pytest.raises(modelfit.FitError, match="two points"):
        modelfit.if_pole([1e6, 2e6, 3e6], [1e3, 1e3])


# conversion and switching

def test_conversion_gain_is_the_product():
    assert modelfit.conversion_gain(0.02, 0.5, 2500.0, 4.0) == pytest.approx(100.0)
    assert modelfit.conversion_gain(0.04, 0.5, 2500.0, 4.0) == pytest.approx(200.0)
    with pytest.raises(modelfit.FitError, match="switching gain"):
        modelfit.conversion_gain(0.02, 0.0, 2500.0, 4.0)
    with pytest.raises(modelfit.FitError, match="gm"):
        modelfit.conversion_gain(-0.02, 0.5, 2500.0, 4.0)


@pytest.mark.parametrize("a_sw, knee", [(2.5, 1.3), (2.9, 1.0), (1.2, 2.0), (2.5, 0.8), (3.5, 0.6)])
def test_switching_shape_returns_its_own_shape(a_sw, knee):
    gain = 0.5 * switching.quad_product_fundamental(a_sw, knee)
    half = 0.5 * switching.quad_product_fundamental(0.5 * a_sw, knee)
    fitted, sharpness, s1 = modelfit.switching_shape(gain, half, 0.5)
    assert fitted == pytest.approx(a_sw, rel=1e-5)
    assert sharpness == pytest.approx(knee, abs=1e-5)
    assert s1 == pytest.approx(2.0 * gain, rel=1e-12)


def test_switching_shape_of_the_typical_quads():
    # switching gains at 0 dBm and at half the LO amplitude from the typical block runs
    a_sw, knee, s1 = modelfit.switching_shape(0.5165, 0.2847, 0.5011)
    assert 2.3 < a_sw < 2.7
    assert 1.2 < knee < 1.4
    assert s1 == pytest.approx(1.033)


def test_switching_shape_of_softer_quads():
    # four units a switch lose less at half the LO than a tanh product, so the knee falls below 1
    gain = 0.5 * switching.quad_product_fundamental(2.5, 1.0)
    half = 0.5 * switching.quad_product_fundamental(1.25, 1.0)
    _, knee, _ = modelfit.switching_shape(gain, 1.012 * half, 0.5)
    assert 0.5 < knee < 1.0
    _, knee, _ = modelfit.switching_shape(gain, 0.988 * half, 0.5)
    assert 1.0 < knee < 1.5


@pytest.mark.parametrize("gain, half, ratio, match", [
    (0.64, 0.3, 0.5, "hard switching"),
    (0.52, 0.3, 1.0, "not lower"),
    (0.52, 0.40, 0.5, "outside"),
    (0.52, 0.05, 0.5, "outside"),
    (0.52, 0.0, 0.5, "not positive"),
    (float("nan"), 0.3, 0.5, "not positive"),
])
def test_switching_shape_refuses_what_no_knee_gives(gain, half, ratio, match):
    with pytest.raises(modelfit.FitError, match=match):
        modelfit.switching_shape(gain, half, ratio)


@pytest.mark.parametrize("a_sw", [1.2, 2.9, 4.3])
def test_tanh_shape_returns_its_own_argument(a_sw):
    gain = 0.5 * switching.quad_product_fundamental(a_sw, 1.0)
    fitted, knee, s1 = modelfit.tanh_shape(gain)
    assert fitted == pytest.approx(a_sw, rel=1e-6)
    assert knee == 1.0
    assert s1 == pytest.approx(2.0 * gain, rel=1e-12)


def test_tanh_shape_agrees_with_a_tanh_fit():
    gain = 0.5 * switching.quad_product_fundamental(2.9, 1.0)
    half = 0.5 * switching.quad_product_fundamental(1.45, 1.0)
    assert modelfit.tanh_shape(gain) == pytest.approx(modelfit.switching_shape(gain, half, 0.5), rel=1e-5)


@pytest.mark.parametrize("gain, match", [(0.64, "hard switching"), (0.0, "not positive"),
                                         (-0.3, "not positive"), (float("nan"), "not positive")])
def test_tanh_shape_refuses_impossible_gains(gain, match):
    with pytest.raises(modelfit.FitError, match=match):
        modelfit.tanh_shape(gain)


# tones

def two_tone(a3, gain=3.0, pin=0.01, phase_1=0.4, phase_2=-1.1):
    """IF phasors of y = v + a3 v^3 with two tones of peak pin at the given phases."""
    fund_1 = gain * pin * cmath.exp(1j * phase_1)
    fund_2 = gain * pin * cmath.exp(1j * phase_2)
    product = 0.75 * a3 * pin ** 3 * gain
    low = product * cmath.exp(1j * (2 * phase_1 - phase_2))
    high = product * cmath.exp(1j * (2 * phase_2 - phase_1))
    return [fund_1, fund_2], [low, high]


@pytest.mark.parametrize("a3", [-26.0, 10.0, -20j])
def test_cubic_coefficient_with_its_phase(a3):
    fundamentals, im3 = two_tone(a3)
    assert modelfit.cubic_coefficient(fundamentals, im3, 0.01) == pytest.approx(a3, rel=1e-9)


def test_cubic_coefficient_refuses_a_missing_tone():
    fundamentals, im3 = two_tone(-26.0)
    with pytest.raises(modelfit.FitError, match="IM3"):
        modelfit.cubic_coefficient(fundamentals, [0.0, im3[1]], 0.01)
    with pytest.raises(modelfit.FitError, match="input peak"):
        modelfit.cubic_coefficient(fundamentals, im3, 0.0)


def test_real_cubic_keeps_the_size_and_the_sign():
    assert modelfit.real_cubic(-3.0 + 4.0j) == pytest.approx(-5.0)
    assert modelfit.real_cubic(3.0 - 4.0j) == pytest.approx(5.0)
    with pytest.raises(modelfit.FitError):
        modelfit.real_cubic(0.0)


def test_cascade_cubic_refers_each_stage_to_the_input():
    # a back stage of -1e5 per A^2 behind 10 mA/V adds -10 per V^2
    assert modelfit.cascade_cubic([(-10.0, 1.0), (-1e5, 0.01)]) == pytest.approx(-20.0)
    assert modelfit.cascade_cubic([(-10.0, 1.0), (-1e5, 0.02)]) == pytest.approx(-50.0)
    assert modelfit.cascade_cubic([(-10.0, 1.0), (1e5j, 0.01)]) == pytest.approx(-10.0 + 10.0j)
    with pytest.raises(modelfit.FitError, match="gain"):
        modelfit.cascade_cubic([(-10.0, 0.0)])


def test_square_coefficient():
    # a2 v1 v2 at f2 - f1 from tones of 10 and 20 mV
    assert modelfit.square_coefficient(2.0 * 0.01 * 0.02, (0.01, 0.02)) == pytest.approx(2.0)
    assert modelfit.square_coefficient(-4.0 * 0.01 * 0.02, (0.02, 0.01)) == pytest.approx(-4.0)
    with pytest.raises(modelfit.FitError, match="input peak"):
        modelfit.square_coefficient(1e-6, (0.0, 0.01))


@pytest.mark.parametrize("a2, delay", [(2.0, 0.0), (-3.0, 0.0), (2.0, 5e-9)])
def test_square_coefficient_of_a_square_law(a2, delay):
    # a2 x^2 of tones at 30 and 40 MHz with start phases of their own, delayed, read back at 10 MHz
    def tones_at(time):
        return 0.01 * np.cos(2 * np.pi * 30e6 * time + 0.4) + 0.02 * np.cos(2 * np.pi * 40e6 * time - 1.1)

    time = np.linspace(0.0, 125e-9, 125001)
    start, stop = 20e-9, 120e-9
    inputs = [tones.phasor(time, tones_at(time), frequency, start, stop) for frequency in (30e6, 40e6)]
    im2 = tones.phasor(time, a2 * tones_at(time - delay) ** 2, 10e6, start, stop)
    expected = a2 * cmath.exp(-2j * math.pi * 10e6 * delay)
    assert modelfit.square_coefficient(im2, inputs) == pytest.approx(expected, rel=1e-4)


def test_square_paths_add_as_phasors():
    assert modelfit.square_paths([(2.0, 3.0), (1.0, 4.0)]) == pytest.approx(10.0)
    assert modelfit.square_paths([(2.0, 3.0), (-1.0, 4.0)]) == pytest.approx(2.0)
    assert abs(modelfit.square_paths([(2.0, 3.0), (-1.5, 4.0)])) < 1e-12
    assert modelfit.square_paths([(2.0, 3.0j), (-1.0, 4.0j, 2.0)]) == pytest.approx(-2.0j)
    assert modelfit.square_paths([(2.0, 3.0), (-1.0, 4.0j, 2.0)]) == pytest.approx(6.0 - 8.0j)


@pytest.mark.parametrize("paths, match", [
    ([(2.0, float("nan"))], "not finite"),
    ([(2.0, complex(0.0, float("inf")))], "not finite"),
    ([(2.0, None)], "missing"),
    ([(2.0, 3.0), ()], "without factors"),
    ([], "no a2 paths"),
])
def test_square_paths_refuse_a_missing_or_broken_factor(paths, match):
    with pytest.raises(modelfit.FitError, match=match):
        modelfit.square_paths(paths)


def test_square_coefficient_refuses_a_broken_tone():
    with pytest.raises(modelfit.FitError, match="IM2 tone"):
        modelfit.square_coefficient(float("nan"), (0.01, 0.02))
    with pytest.raises(modelfit.FitError, match="input peak"):
        modelfit.square_coefficient(1e-6, (0.01, None))


@pytest.mark.parametrize("chain_sign, total", [(1.0, 5.0), (-1.0, 1.0)])
def test_square_paths_through_the_core(chain_sign, total):
    # The core's IM2 carried by an inverting chain gives 3 per V2 conj(V1), and the chain's own IM2
    # is set to 2 through the core's conversion, in phase or in antiphase. The runs differ in their
    # tone phases, and the core run has its LO at 0.7 rad.
    pins = [0.01 * cmath.exp(0.4j), 0.012 * cmath.exp(-1.1j)]
    gains = [4e-3 * cmath.exp(0.3j), 3.5e-3 * cmath.exp(1.2j)]
    fundamentals = [gain * pin * cmath.exp(-1.4j) for gain, pin in zip(gains, pins)]
    transfer = -2000.0 * cmath.exp(-0.2j)
    core = 1.5e-3 * cmath.exp(0.5j)
    chain = chain_sign * 2.0 * (core * transfer / abs(core * transfer)) / (gains[1] * gains[0].conjugate())

    currents = [20e-6 * cmath.exp(0.9j), 20e-6 * cmath.exp(-0.2j)]
    core_im2 = core * pins[1] * pins[0].conjugate()
    chain_im2 = chain * currents[1] * currents[0].conjugate()
    a2 = modelfit.square_paths([
        (modelfit.square_coefficient(core_im2, pins), transfer),
        (modelfit.square_coefficient(chain_im2, currents),
         modelfit.tone_product(fundamentals) / modelfit.tone_product(pins)),
    ])
    assert abs(a2) == pytest.approx(total, rel=1e-9)


def test_check_transfer_catches_the_wrong_sign():
    modelfit.check_transfer("gain", -2200 + 1200j, -2190 + 1210j)
    with pytest.raises(modelfit.FitError, match="differs"):
        modelfit.check_transfer("gain", -2200 + 1200j, 2200 - 1200j)
    with pytest.raises(modelfit.FitError, match="differs"):
        modelfit.check_transfer("gain", 1.2, 1.0)
    with pytest.raises(modelfit.FitError, match="differs"):
        modelfit.check_transfer("gain", 1.0, 1.2)
    with pytest.raises(modelfit.FitError, match="not finite"):
        modelfit.check_transfer("gain", float("nan"), 1.0)
    with pytest.raises(modelfit.FitError, match="zero"):
        modelfit.check_transfer("gain", 1.0, 0.0)


def test_leakage_current():
    # 1 mV across 25 Ohm in all is 40 uA, so g_leak (twice the 2LO amplitude) is 80 uA
    assert modelfit.leakage_current(1e-3j, 1 / 50.0, 50.0) == pytest.approx(80e-6)
    with pytest.raises(modelfit.FitError):
        modelfit.leakage_current(float("nan"), 1 / 50.0, 50.0)


def test_self_mixing_of_the_models_own_leakage():
    # 50 Ohm against a 50 Ohm source is 25 Ohm, so 8 uA of g_leak gives -0.5 * 100 * 8e-6 * 25 = -10 mV
    assert modelfit.self_mixing(100.0, 8e-6, 50.0, 0.0, 50.0) == pytest.approx(-10e-3)
    assert modelfit.self_mixing(100.0, -8e-6, 50.0, 0.0, 50.0) == pytest.approx(10e-3)

    # a capacitance that resonates nothing away only turns Z: 1 / (0.04 + 0.02j) has a real part of 20 Ohm
    capacitance = 0.02 / (2 * math.pi * modelfit.RF_LEAK)
    assert modelfit.self_mixing(100.0, 8e-6, 50.0, capacitance, 50.0) == pytest.approx(-8e-3)
    with pytest.raises(modelfit.FitError):
        modelfit.self_mixing(100.0, 8e-6, 50.0, 0.0, 0.0)


@pytest.mark.parametrize("a3, leak", [(-28.0, 0.3e-3), (-28.0, -0.3e-3), (15.0, 0.4e-3 * cmath.exp(0.6j))])
def test_self_square_of_the_models_own_leakage(a3, leak):
    # The model's conversion 2 g_c cos(2 w_lo t) (v + a3 v^3) at a 2LO of 200 MHz, with tones at 230
    # and 240 MHz and the leakage at the pin, read at 10 MHz like the core's IM2.
    g_c, pins = 150.0, [6e-3 * cmath.exp(0.4j), 5e-3 * cmath.exp(-1.1j)]
    time = np.linspace(0.0, 125e-9, 250001)
    switching = np.cos(2 * np.pi * 200e6 * time)
    leakage = (leak * np.exp(2j * np.pi * 200e6 * time)).real
    rf = sum((pin * np.exp(2j * np.pi * frequency * time)).real for pin, frequency in zip(pins, (230e6, 240e6)))
    start, stop = 20e-9, 120e-9

    offset = tones.mean(time, 2 * g_c * switching * leakage, start, stop)
    v = leakage + rf
    im2 = tones.phasor(time, 2 * g_c * switching * (v + a3 * v ** 3), 10e6, start, stop)
    expected = modelfit.square_coefficient(im2, pins)
    assert abs(expected.imag) < 1e-3 * abs(expected)
    assert modelfit.self_square(a3, offset) == pytest.approx(expected.real, rel=1e-3)


@pytest.mark.parametrize("a3, offset, match", [
    (None, -0.02, "missing"),
    (float("nan"), -0.02, "not finite"),
    (-28.0, None, "missing"),
    (-28.0, float("inf"), "not finite"),
])
def test_self_square_refuses_a_missing_or_broken_input(a3, offset, match):
    with pytest.raises(modelfit.FitError, match=match):
        modelfit.self_square(a3, offset)


def test_intercepts_of_ideal_laws():
    # IM3 falls 2 dB per dB below the intercept and IM2 1 dB per dB
    assert modelfit.intercept_dbm(-40.0, 1.0, 10 ** (-60 / 20), 3) == pytest.approx(-10.0)
    assert modelfit.intercept_dbm(-40.0, 1.0, 10 ** (-60 / 20), 2) == pytest.approx(20.0)


def test_iip3_takes_the_worse_side_in_either_order():
    fundamentals = [1.0, 1.0]
    worse, better = 10 ** (-60 / 20), 10 ** (-70 / 20)
    assert modelfit.iip3_dbm(-40.0, fundamentals, [worse, better]) == pytest.approx(-10.0)
    assert modelfit.iip3_dbm(-40.0, fundamentals, [better, worse]) == pytest.approx(-10.0)


# the bench's handling of missing and broken simulator output

def test_missing_raw_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no blocks_rf.raw"):
        bench.fit_blocks(tmp_path)


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "blocks_rf.raw").write_text("Title: nothing\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: x\n")
    with pytest.raises(rawfile.RawError):
        bench.fit_blocks(tmp_path)


def test_failed_simulation_fails(tmp_path):
    (tmp_path / "broken.sp").write_text("broken deck\nr1 a 0 1k\nxmissing a 0 nosuchcell\n.op\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, "broken")


def test_command_fails_without_its_environment(tmp_path):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_available_power():
    # a 6.32 mV EMF peak behind 50 Ohm delivers -40 dBm into a match
    assert modelfit.available_dbm(6.324555e-3) == pytest.approx(-40.0, abs=1e-5)
    assert modelfit.available_dbm(2 * 6.324555e-3) == pytest.approx(-40.0 + 6.0206, abs=1e-4)
    with pytest.raises(modelfit.FitError):
        modelfit.available_dbm(0.0)


# files the bench writes name their generator

def test_written_files_name_their_generator(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text((ROOT / "spice" / "core.spice").read_text())
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    folder = tmp_path / "run"
    folder.mkdir()

    bench.write_deck(folder, "switching", env)
    title = (folder / "switching.sp").read_text().splitlines()[0]
    assert title.startswith("Impari model fit:")
    assert title.endswith("(written by benches/model.py from benches/model/switching.sp)")

    fit = {name: 1.0 for name in ["a_lo", "r_lo", "c_lo", "a_sw", "knee", "s1", "r_in", "c_in", "g_leak", "g_c",
                                  "a2", "a3", "v_off", "f_if", "r_out", "c_out", "v_cm", "i_dd"]}
    bench.write_card(folder, fit)
    card = (folder / "model_card.spice").read_text().splitlines()
    assert card[0].startswith("* written by benches/model.py")
    assert "knee=1" in card[1] and "r_cm=10000" in card[1]

    monkeypatch.setattr(bench, "write_spiceinit", lambda target: (target / ".spiceinit").write_text(""))
    bench.prepare(folder, env)
    assert (folder / "core_probe.spice").read_text().startswith("* written by benches/model.py")


def test_deck_values_become_csparam_lines(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    bench.write_deck(tmp_path, "if_im2", env, {"running_quad_dm": -1.94e-6})
    lines = (tmp_path / "if_im2.sp").read_text().splitlines()
    assert lines[1] == ".option klu"
    assert lines[5] == ".csparam running_quad_dm = -1.94e-06"
    assert any(line.startswith("let trim = (running_quad_dm") for line in lines)


def held_quads(quad_dm, trim):
    time = np.linspace(0.0, 200e-9, 2001)
    flat = np.ones_like(time)
    return {"time": time, "i(vquad_p)": -470e-6 * flat + quad_dm * flat, "i(vquad_n)": -470e-6 * flat,
            "i(@itrim_p[current])": trim * flat, "i(@itrim_n[current])": -trim * flat}


def test_check_trim_holds_the_running_dc():
    # held quads 10 uA apart, trimmed by -4.5 uA a side to the running 1 uA
    bench.check_trim(held_quads(10e-6, -4.5e-6), 1e-6, 100e-9, 200e-9)
    with pytest.raises(bench.BenchError, match="running"):
        bench.check_trim(held_quads(10e-6, 0.0), 1e-6, 100e-9, 200e-9)
    with pytest.raises(bench.BenchError, match="running"):
        bench.check_trim(held_quads(10e-6, 4.5e-6), 1e-6, 100e-9, 200e-9)
    with pytest.raises(bench.BenchError, match="running"):
        bench.check_trim(held_quads(10e-6, -4.5e-6), float("nan"), 100e-9, 200e-9)
    plot = held_quads(10e-6, -4.5e-6)
    del plot["i(@itrim_n[current])"]
    with pytest.raises(KeyError):
        bench.check_trim(plot, 1e-6, 100e-9, 200e-9)


def test_card_needs_every_parameter(tmp_path):
    with pytest.raises(KeyError):
        bench.write_card(tmp_path, {"g_c": 100.0})
