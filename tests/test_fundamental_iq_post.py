import math
from pathlib import Path

import pytest

import postrun

DECK = Path(__file__).parent / "cases" / "post" / "fundamental_iq.sp"
SCRIPT = "benches/fundamental_iq_post.py"
VDD = 3.3
EMF = 6.324555e-3  # -40 dBm available
FIGURES = {"cg_db", "fundamental_cg_db", "rejection_db", "cg_i_db", "cg_q_db", "rejection_i_db", "rejection_q_db"}

# EMF peaks of the 5.22 and 2.63 GHz tones and each channel's IF peaks at 20 and 30 MHz (V). The
# channel with the lower rejection has the higher wanted gain, so a pick by gain reads the other
# channel, and "reversed" swaps the two tone amplitudes so that a swapped pairing of tones reads wrong.
CASES = {
    "i_worse": dict(wanted_emf=EMF, fundamental_emf=2 * EMF, wanted_if_i=0.06, fundamental_if_i=0.3e-3,
                    wanted_if_q=0.04, fundamental_if_q=0.05e-3),
    "q_worse": dict(wanted_emf=EMF, fundamental_emf=2 * EMF, wanted_if_i=0.045, fundamental_if_i=0.1e-3,
                    wanted_if_q=0.07, fundamental_if_q=0.8e-3),
    "reversed": dict(wanted_emf=2 * EMF, fundamental_emf=EMF, wanted_if_i=0.5e-3, fundamental_if_i=0.01,
                     wanted_if_q=0.4e-3, fundamental_if_q=0.02),
}
WORSE = {"i_worse": "i", "q_worse": "q", "reversed": "q"}


def gain_db(if_peak, emf_peak):
    return 20 * math.log10(if_peak / emf_peak) - 10


def channel_figures(values, channel):
    wanted = gain_db(values[f"wanted_if_{channel}"], values["wanted_emf"])
    fundamental = gain_db(values[f"fundamental_if_{channel}"], values["fundamental_emf"])
    return wanted, fundamental, wanted - fundamental


@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    return postrun.simulate(DECK, CASES, tmp_path_factory, "fundamental_iq")


@pytest.fixture(scope="module")
def outputs(folders):
    return postrun.outputs(SCRIPT, folders, VDD)


@pytest.mark.parametrize("case", CASES)
def test_figures(outputs, case):
    values = CASES[case]
    found = postrun.figures(outputs[case])
    assert set(found) == FIGURES

    for channel in "iq":
        wanted, _, rejection = channel_figures(values, channel)
        assert found[f"cg_{channel}_db"] == pytest.approx(wanted, abs=0.02)
        assert found[f"rejection_{channel}_db"] == pytest.approx(rejection, abs=0.03)

    worse = WORSE[case]
    wanted, fundamental, rejection = channel_figures(values, worse)
    assert found["cg_db"] == pytest.approx(wanted, abs=0.02)
    assert found["fundamental_cg_db"] == pytest.approx(fundamental, abs=0.02)
    assert found["rejection_db"] == pytest.approx(rejection, abs=0.03)
    assert found["rejection_db"] == pytest.approx(min(found["rejection_i_db"], found["rejection_q_db"]), abs=1e-4)
    assert f"# lower rejection in channel {worse.upper()}" in outputs[case].splitlines()


def test_rejection_sign(outputs):
    # 52 dB of rejection in channel I, and in "reversed" the fundamental product 40 dB above the wanted one in Q
    assert postrun.figures(outputs["i_worse"])["rejection_db"] == pytest.approx(52.04, abs=0.03)
    assert postrun.figures(outputs["reversed"])["rejection_db"] == pytest.approx(-40.0, abs=0.03)


@pytest.mark.parametrize("kind, message", postrun.BAD_RAW + [
    ("v(if_i_p)", "no vector 'v(if_i_p)'"),
    ("v(if_q_n)", "no vector 'v(if_q_n)'"),
])
def test_bad_raw_fails(folders, tmp_path, kind, message):
    stderr = postrun.bad_raw_stderr(SCRIPT, folders["i_worse"], tmp_path, "fundamental.raw", kind, VDD)
    assert message in stderr
