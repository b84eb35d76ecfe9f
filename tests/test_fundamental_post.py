import math
from pathlib import Path

import pytest

import postrun

DECK = Path(__file__).parent / "cases" / "post" / "fundamental.sp"
SCRIPT = "benches/fundamental_post.py"
VDD = 3.3
EMF = 6.324555e-3  # -40 dBm available

# EMF peaks of the 5.22 and 2.63 GHz tones and IF peaks at 20 and 30 MHz (V); the tone amplitudes
# differ on both sides so that a swapped pairing of tones reads wrong
CASES = {
    "rejected": dict(wanted_emf=EMF, fundamental_emf=2 * EMF, wanted_if=0.05, fundamental_if=0.1e-3),
    "reversed": dict(wanted_emf=2 * EMF, fundamental_emf=EMF, wanted_if=0.4e-3, fundamental_if=0.02),
}


def gain_db(if_peak, emf_peak):
    return 20 * math.log10(if_peak / emf_peak) - 10


@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    return postrun.simulate(DECK, CASES, tmp_path_factory, "fundamental")


@pytest.fixture(scope="module")
def outputs(folders):
    return postrun.outputs(SCRIPT, folders, VDD)


@pytest.mark.parametrize("case", CASES)
def test_figures(outputs, case):
    values = CASES[case]
    found = postrun.figures(outputs[case])
    assert set(found) == {"cg_db", "fundamental_cg_db", "rejection_db"}

    wanted = gain_db(values["wanted_if"], values["wanted_emf"])
    fundamental = gain_db(values["fundamental_if"], values["fundamental_emf"])
    assert found["cg_db"] == pytest.approx(wanted, abs=0.02)
    assert found["fundamental_cg_db"] == pytest.approx(fundamental, abs=0.02)
    assert found["rejection_db"] == pytest.approx(wanted - fundamental, abs=0.03)


def test_rejection_sign(outputs):
    # 60 dB of rejection one way round, and the fundamental product 40 dB above the wanted one the other
    assert postrun.figures(outputs["rejected"])["rejection_db"] == pytest.approx(60.0, abs=0.03)
    assert postrun.figures(outputs["reversed"])["rejection_db"] == pytest.approx(-40.0, abs=0.03)


@pytest.mark.parametrize("kind, message", postrun.BAD_RAW + [
    ("v(if_n)", "no vector 'v(if_n)'"),
])
def test_bad_raw_fails(folders, tmp_path, kind, message):
    stderr = postrun.bad_raw_stderr(SCRIPT, folders["rejected"], tmp_path, "fundamental.raw", kind, VDD)
    assert message in stderr
