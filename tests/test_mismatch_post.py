import math
from pathlib import Path

import pytest

import postrun

DECK = Path(__file__).parent / "cases" / "post" / "mismatch.sp"
SCRIPT = "benches/mismatch_post.py"
VDD = 3.3
EMF = 2e-2  # -30 dBm available in each wanted tone
FIGURES = {"cg_30_db", "cg_50_db", "fundamental_cg_db", "rejection_db", "input_dbm", "im2_dbm", "iip2_dbm",
           "if_offset_mv", "if_offset_abs_mv", "core_offset_mv", "chain_gain", "chain_offset_mv", "lo_i_mv",
           "lo_q_mv"}

# Peak amplitudes and offsets (V). The two cases swap which wanted tone is larger, which way
# the IF chain turns the core's tone, and the signs of both offsets.
CASES = {
    "inverting": dict(emf=EMF, emf3=2 * EMF, core_30=0.03, core_dc=0.004, gain_sign=-1, if_30=0.06, if_50=0.04,
                      if_40=0.5e-3, if_20=0.1e-3, if_dc=0.012, lo_i=0.22, lo_q=0.25),
    "following": dict(emf=EMF, emf3=EMF, core_30=0.02, core_dc=-0.003, gain_sign=1, if_30=0.03, if_50=0.09,
                      if_40=2e-3, if_20=0.9e-3, if_dc=-0.025, lo_i=0.26, lo_q=0.2),
}


def gain_db(if_peak, emf_peak):
    return 20 * math.log10(if_peak / emf_peak) - 10


def expected(values):
    wanted = [gain_db(values["if_30"], values["emf"]), gain_db(values["if_50"], values["emf"])]
    fundamental = gain_db(values["if_40"], values["emf3"])
    level = 10 * math.log10((values["emf"] / 2) ** 2 / 100 / 1e-3)
    chain_gain = values["gain_sign"] * values["if_30"] / values["core_30"]
    return {
        "cg_30_db": wanted[0], "cg_50_db": wanted[1], "fundamental_cg_db": fundamental,
        "rejection_db": sum(wanted) / 2 - fundamental, "input_dbm": level,
        "im2_dbm": 10 * math.log10(values["if_20"] ** 2 / 4000 / 1e-3),
        "iip2_dbm": level + 20 * math.log10((values["if_30"] + values["if_50"]) / 2 / values["if_20"]),
        "if_offset_mv": 1e3 * values["if_dc"], "if_offset_abs_mv": 1e3 * abs(values["if_dc"]),
        "core_offset_mv": 1e3 * values["core_dc"], "chain_gain": chain_gain,
        "chain_offset_mv": 1e3 * (values["if_dc"] - chain_gain * values["core_dc"]),
        "lo_i_mv": 1e3 * values["lo_i"], "lo_q_mv": 1e3 * values["lo_q"],
    }


@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    return postrun.simulate(DECK, CASES, tmp_path_factory, "mismatch")


@pytest.fixture(scope="module")
def outputs(folders):
    return postrun.outputs(SCRIPT, folders, VDD)


@pytest.mark.parametrize("case", CASES)
def test_figures(outputs, case):
    found = postrun.figures(outputs[case])
    assert set(found) == FIGURES
    for name, value in expected(CASES[case]).items():
        assert found[name] == pytest.approx(value, abs=0.02 * max(1.0, abs(value)) if name == "chain_gain" else 0.03), name


def test_known_answers(outputs):
    # inverting: IM2 55.6 dB under the mean IF tone at -30 dBm; the chain turns 4 mV at the core into -8 mV
    inverting = postrun.figures(outputs["inverting"])
    assert inverting["iip2_dbm"] == pytest.approx(-30 + 20 * math.log10(500), abs=0.03)
    assert inverting["chain_gain"] == pytest.approx(-2.0, abs=0.02)
    assert inverting["chain_offset_mv"] == pytest.approx(12 + 8, abs=0.1)
    following = postrun.figures(outputs["following"])
    assert following["chain_gain"] == pytest.approx(1.5, abs=0.02)
    assert following["if_offset_mv"] == pytest.approx(-25.0, abs=0.02)
    assert following["if_offset_abs_mv"] == pytest.approx(25.0, abs=0.02)


@pytest.mark.parametrize("kind, message", postrun.BAD_RAW + [
    ("v(if_n)", "no vector 'v(if_n)'"),
    ("v(xdut.core_n)", "no vector 'v(xdut.core_n)'"),
    ("v(xdut.lo_q_p)", "no vector 'v(xdut.lo_q_p)'"),
])
def test_bad_raw_fails(folders, tmp_path, kind, message):
    stderr = postrun.bad_raw_stderr(SCRIPT, folders["inverting"], tmp_path, "mismatch.raw", kind, VDD)
    assert message in stderr
