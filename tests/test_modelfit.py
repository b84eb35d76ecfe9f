import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import modelfit, rawfile, switching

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


def test_output_resistance_and_open_circuit_factor():
    load = modelfit.load_impedance(modelfit.IF)
    measured = 1.0 / (1.0 / 8000.0 + 1.0 / load)
    assert modelfit.output_resistance(measured, modelfit.IF) == pytest.approx(8000.0, rel=1e-9)

    # a 2k load and 2k source halve the voltage; the 2 r_cm legs join the load
    assert modelfit.open_circuit_factor(2000.0, 0.0, 1e12) == pytest.approx(2.0, rel=1e-9)
    assert modelfit.open_circuit_factor(2000.0, 0.0, 1000.0) == pytest.approx(1.0 + 2000.0 / 1000.0, rel=1e-9)
    assert modelfit.open_circuit_factor(0.0, modelfit.IF, 1e4) == pytest.approx(1.0)


# conversion and switching

def test_conversion_gain_is_the_product():
    assert modelfit.conversion_gain(0.02, 0.5, 2500.0, 4.0) == pytest.approx(100.0)
    assert modelfit.conversion_gain(0.04, 0.5, 2500.0, 4.0) == pytest.approx(200.0)
    with pytest.raises(modelfit.FitError, match="switching gain"):
        modelfit.conversion_gain(0.02, 0.0, 2500.0, 4.0)
    with pytest.raises(modelfit.FitError, match="gm"):
        modelfit.conversion_gain(-0.02, 0.5, 2500.0, 4.0)


def test_switching_shape():
    vt = modelfit.thermal_voltage(27.0)
    assert vt == pytest.approx(0.025865, rel=1e-4)

    # small drive: tanh(a_i cos) tanh(a_q sin) is a_i a_q cos sin, so k = a_i a_q
    k_sw, s1 = modelfit.switching_shape(0.02, 0.01, 27.0)
    assert k_sw == pytest.approx((0.02 / (2 * vt)) * (0.01 / (2 * vt)), rel=1e-12)
    assert s1 == pytest.approx(k_sw / 2, rel=1e-3)

    # hard drive tends to the square wave, colder is harder
    k_hot, s1_hot = modelfit.switching_shape(0.22, 0.22, 85.0)
    k_cold, s1_cold = modelfit.switching_shape(0.22, 0.22, -40.0)
    assert k_cold > k_hot
    assert s1_hot < s1_cold < 4 / math.pi
    assert s1_cold == pytest.approx(switching.fundamental(k_cold))
    with pytest.raises(modelfit.FitError):
        modelfit.switching_shape(0.0, 0.2, 27.0)


# tones

def two_tone(a3, gain=3.0, pin=0.01, phase_1=0.4, phase_2=-1.1):
    """IF phasors of y = v + a3 v^3 with two tones of peak pin at the given phases."""
    fund_1 = gain * pin * cmath.exp(1j * phase_1)
    fund_2 = gain * pin * cmath.exp(1j * phase_2)
    product = 0.75 * a3 * pin ** 3 * gain
    low = product * cmath.exp(1j * (2 * phase_1 - phase_2))
    high = product * cmath.exp(1j * (2 * phase_2 - phase_1))
    return [fund_1, fund_2], [low, high]


@pytest.mark.parametrize("a3", [-26.0, 10.0])
def test_cubic_coefficient_with_its_sign(a3):
    fundamentals, im3 = two_tone(a3)
    assert modelfit.cubic_coefficient(fundamentals, im3, 0.01) == pytest.approx(a3, rel=1e-9)


def test_cubic_coefficient_refuses_a_missing_tone():
    fundamentals, im3 = two_tone(-26.0)
    with pytest.raises(modelfit.FitError, match="IM3"):
        modelfit.cubic_coefficient(fundamentals, [0.0, im3[1]], 0.01)


def test_square_coefficient():
    # a2 v1 v2 open circuit, seen through a load that halves it
    assert modelfit.square_coefficient(0.5 * 2.0 * 0.01 * 0.02, (0.01, 0.02), 2.0) == pytest.approx(2.0)
    assert modelfit.square_coefficient(0.5 * 4.0 * 0.01 * 0.02, (0.02, 0.01), 2.0) == pytest.approx(4.0)


def test_leakage_current():
    # 1 mV across 25 Ohm in all is 40 uA, so g_leak (twice the 2LO amplitude) is 80 uA
    assert modelfit.leakage_current(1e-3j, 1 / 50.0, 50.0) == pytest.approx(80e-6)
    with pytest.raises(modelfit.FitError):
        modelfit.leakage_current(float("nan"), 1 / 50.0, 50.0)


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
        bench.fit_blocks(tmp_path, 27.0)


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "blocks_rf.raw").write_text("Title: nothing\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: x\n")
    with pytest.raises(rawfile.RawError):
        bench.fit_blocks(tmp_path, 27.0)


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
