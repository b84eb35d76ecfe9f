import math
from pathlib import Path

import pytest

import postrun

DECK = Path(__file__).parent / "cases" / "post" / "mixer.sp"
SCRIPT = "benches/mixer_post.py"
VDD = 1.2
EMF = 6.324555e-3  # -40 dBm available
FIGURES = {"cg_db", "if_amplitude_mv", "if_offset_mv", "if_offset_abs_mv", "lo_min_mv", "power_mw", "vce_max_v",
           "vce_min_v"}

# Peak amplitudes (V): a negative IF amplitude swaps if_p and if_n
CASES = {
    "base": dict(if_amp=0.05, if_dc=0.0024, lo_i_amp=0.3, lo_q_amp=0.45),
    "swapped": dict(if_amp=-0.05, if_dc=-0.0061, lo_i_amp=0.45, lo_q_amp=0.25),
    "double": dict(if_amp=0.1, if_dc=0.0, lo_i_amp=0.3, lo_q_amp=0.45),
}


@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    cases = {case: dict(amplitudes, emf_amp=EMF) for case, amplitudes in CASES.items()}
    return postrun.simulate(DECK, cases, tmp_path_factory, "mixer")


@pytest.fixture(scope="module")
def outputs(folders):
    return postrun.outputs(SCRIPT, folders, VDD)


@pytest.mark.parametrize("case", CASES)
def test_figures(outputs, case):
    amplitudes = CASES[case]
    stdout = outputs[case]
    found = postrun.figures(stdout)
    assert set(found) == FIGURES

    if_amp = abs(amplitudes["if_amp"])
    assert found["cg_db"] == pytest.approx(20 * math.log10(if_amp / EMF) - 10, abs=0.02)
    assert found["if_amplitude_mv"] == pytest.approx(1e3 * if_amp, rel=1e-3)
    assert found["if_offset_mv"] == pytest.approx(1e3 * amplitudes["if_dc"], abs=2e-3)
    assert found["if_offset_abs_mv"] == pytest.approx(1e3 * abs(amplitudes["if_dc"]), abs=2e-3)
    assert found["lo_min_mv"] == pytest.approx(1e3 * min(amplitudes["lo_i_amp"], amplitudes["lo_q_amp"]), rel=1e-3)

    # idd draws 3 mA on average
    assert found["power_mw"] == pytest.approx(VDD * 3.0, rel=1e-3)

    # Vce of xq1 swings 1.25 to 1.75 V, and of xdut.xq2 0.4 to 0.9 V
    assert found["vce_max_v"] == pytest.approx(1.75, abs=1e-3)
    assert found["vce_min_v"] == pytest.approx(0.4, abs=1e-3)
    lines = stdout.splitlines()
    assert "# vce_max_v at xq1" in lines
    assert "# vce_min_v at xdut.xq2" in lines


def test_gain_against_polarity_and_amplitude(outputs):
    gain = {case: postrun.figures(stdout)["cg_db"] for case, stdout in outputs.items()}
    assert gain["swapped"] == pytest.approx(gain["base"], abs=1e-3)
    assert gain["double"] - gain["base"] == pytest.approx(20 * math.log10(2), abs=1e-3)


@pytest.mark.parametrize("kind, message", postrun.BAD_RAW + [
    ("v(xdut.e)", "node xdut.e is not in the raw file"),
])
def test_bad_raw_fails(folders, tmp_path, kind, message):
    stderr = postrun.bad_raw_stderr(SCRIPT, folders["base"], tmp_path, "mixer.raw", kind, VDD)
    assert message in stderr
