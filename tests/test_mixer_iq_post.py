import math
import sys
from pathlib import Path

import pytest

import postrun

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from mixer_iq_post import image_rejection_db  # noqa: E402

DECK = Path(__file__).parent / "cases" / "post" / "mixer_iq.sp"
SCRIPT = "benches/mixer_iq_post.py"
VDD = 3.3
EMF = 6.324555e-3  # -40 dBm available
VCM_REF = 2.35
FIGURES = {"cg_db", "if_amplitude_mv", "if_offset_mv", "if_offset_abs_mv", "lo_min_mv", "supply_ma", "power_mw",
           "iref_v", "if_cm_v", "vcm_ref_v", "vce_max_v", "vce_min_v",
           "cg_i_db", "cg_q_db", "if_offset_i_mv", "if_offset_q_mv",
           "gain_ratio_db", "phase_deg", "phase_error_deg", "image_rejection_db"}


def case(i_amp, ratio_db, i_phase, q_shift, i_dc, q_dc, i_cm, q_cm, lo):
    """Deck parameters from channel I's IF tone and the Q channel's ratio (dB) and phase shift (deg) against it."""
    ib, it, qb, qt = lo
    return dict(if_i_amp=i_amp, if_i_phase=i_phase, if_i_dc=i_dc, if_i_cm=i_cm,
                if_q_amp=i_amp * 10 ** (ratio_db / 20), if_q_phase=i_phase + q_shift, if_q_dc=q_dc, if_q_cm=q_cm,
                lo_ib_amp=ib, lo_it_amp=it, lo_qb_amp=qb, lo_qt_amp=qt)


# Every worst-channel pick has I worse in some cases and Q worse in others, and the offsets differ in
# sign so that the larger magnitude is not the larger value. In "lead" the phasor angles wrap, I at
# +170 degrees and Q at -98.5, so a plain difference of angles would read -268.5.
CASES = {
    "lead": case(0.05, 0.2, 260.0, 91.5, 0.0024, -0.0061, 2.30, 2.42, (0.30, 0.45, 0.27, 0.40)),
    "lag": case(0.08, -0.5, 30.0, -90.8, -0.007, 0.003, 2.41, 2.33, (0.22, 0.31, 0.26, 0.24)),
    "top": case(0.1, -0.3, 0.0, 92.0, 0.001, 0.0005, 2.36, 2.37, (0.30, 0.20, 0.26, 0.24)),
    "close": case(0.04, -0.05, 45.0, 89.2, -0.0002, 0.0009, 2.34, 2.355, (0.25, 0.25, 0.24, 0.19)),
}

# Channel picked by each figure of the worse channel
WORSE = {
    "lead": dict(gain="i", offset="q", common="q", lo="qb"),
    "lag": dict(gain="q", offset="i", common="i", lo="ib"),
    "top": dict(gain="q", offset="i", common="q", lo="it"),
    "close": dict(gain="q", offset="q", common="i", lo="qt"),
}
QUADS = ("ib", "it", "qb", "qt")


def gain_db(amplitude):
    return 20 * math.log10(amplitude / EMF) - 10


def common_mode(values, channel):
    return values[f"if_{channel}_cm"] + values[f"if_{channel}_dc"] / 2


@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    cases = {name: dict(values, emf_amp=EMF) for name, values in CASES.items()}
    return postrun.simulate(DECK, cases, tmp_path_factory, "mixer_iq")


@pytest.fixture(scope="module")
def outputs(folders):
    return postrun.outputs(SCRIPT, folders, VDD)


@pytest.mark.parametrize("name", CASES)
def test_worst_channel_figures(outputs, name):
    values, worse = CASES[name], WORSE[name]
    found = postrun.figures(outputs[name])
    assert set(found) == FIGURES

    for channel in "iq":
        assert found[f"cg_{channel}_db"] == pytest.approx(gain_db(values[f"if_{channel}_amp"]), abs=0.02)
        assert found[f"if_offset_{channel}_mv"] == pytest.approx(1e3 * values[f"if_{channel}_dc"], abs=2e-3)

    lower = values[f"if_{worse['gain']}_amp"]
    assert found["cg_db"] == pytest.approx(gain_db(lower), abs=0.02)
    assert found["if_amplitude_mv"] == pytest.approx(1e3 * lower, rel=1e-3)
    offset = values[f"if_{worse['offset']}_dc"]
    assert found["if_offset_mv"] == pytest.approx(1e3 * offset, abs=2e-3)
    assert found["if_offset_abs_mv"] == pytest.approx(1e3 * abs(offset), abs=2e-3)
    assert found["lo_min_mv"] == pytest.approx(1e3 * values[f"lo_{worse['lo']}_amp"], rel=1e-3)
    assert found["lo_min_mv"] == pytest.approx(1e3 * min(values[f"lo_{quad}_amp"] for quad in QUADS), rel=1e-3)

    # idd draws 6 mA on average, iref sits at 1.65 V and vcm_ref at 2.35 V
    assert found["supply_ma"] == pytest.approx(6.0, rel=1e-3)
    assert found["power_mw"] == pytest.approx(VDD * 6.0, rel=1e-3)
    assert found["iref_v"] == pytest.approx(1.65, abs=1e-4)
    assert found["vcm_ref_v"] == pytest.approx(VCM_REF, abs=1e-4)
    assert found["if_cm_v"] == pytest.approx(common_mode(values, worse["common"]), abs=1e-4)

    # Vce of xq1 swings 1.25 to 1.75 V, and of xdut.xq2 0.4 to 0.9 V
    assert found["vce_max_v"] == pytest.approx(1.75, abs=1e-3)
    assert found["vce_min_v"] == pytest.approx(0.4, abs=1e-3)
    lines = outputs[name].splitlines()
    assert "# vce_max_v at xq1" in lines
    assert "# vce_min_v at xdut.xq2" in lines


@pytest.mark.parametrize("name", CASES)
def test_quadrature(outputs, name):
    values = CASES[name]
    found = postrun.figures(outputs[name])
    ratio = values["if_q_amp"] / values["if_i_amp"]
    shift = (values["if_q_phase"] - values["if_i_phase"] + 180) % 360 - 180

    assert found["gain_ratio_db"] == pytest.approx(20 * math.log10(ratio), abs=2e-3)
    assert found["phase_deg"] == pytest.approx(shift, abs=2e-3)
    assert found["phase_error_deg"] == pytest.approx(shift - 90, abs=2e-3)
    assert found["image_rejection_db"] == pytest.approx(image_rejection_db(ratio, shift - 90), abs=0.02)

    lines = outputs[name].splitlines()
    if shift > 0:
        assert f"# Q leads I by {shift:.2f} deg, as it should with the RF above 2 f_lo" in lines
    else:
        assert f"# Q lags I by {-shift:.2f} deg, as swapped LO lines would give" in lines


def test_image_rejection_from_ratio_and_phase(outputs):
    # 0.2 dB and 1.5 degrees give the budget's 35.2 dB; Q lagging must give a figure that fails any row
    lead = postrun.figures(outputs["lead"])
    assert lead["gain_ratio_db"] == pytest.approx(0.2, abs=2e-3)
    assert lead["phase_deg"] == pytest.approx(91.5, abs=2e-3)
    assert lead["image_rejection_db"] == pytest.approx(35.17, abs=0.02)
    lag = postrun.figures(outputs["lag"])
    assert lag["phase_deg"] == pytest.approx(-90.8, abs=2e-3)
    assert lag["image_rejection_db"] == pytest.approx(-30.57, abs=0.02)
    assert postrun.figures(outputs["close"])["image_rejection_db"] == pytest.approx(42.44, abs=0.1)


def test_image_rejection_formula():
    assert image_rejection_db(10 ** (0.2 / 20), 1.5) == pytest.approx(35.17, abs=0.01)
    assert image_rejection_db(10 ** (0.2 / 20), -1.5) == pytest.approx(35.17, abs=0.01)
    assert image_rejection_db(10 ** (-0.2 / 20), 1.5) == pytest.approx(35.17, abs=0.01)
    assert image_rejection_db(10 ** (0.2 / 20), 178.5) == pytest.approx(-35.17, abs=0.01)


@pytest.mark.parametrize("name", CASES)
def test_worse_channel_named(outputs, name):
    worse = WORSE[name]
    lines = outputs[name].splitlines()
    assert f"# lower gain in channel {worse['gain'].upper()}" in lines
    assert f"# larger offset in channel {worse['offset'].upper()}" in lines
    assert f"# IF common mode further from vcm_ref in channel {worse['common'].upper()}" in lines


@pytest.mark.parametrize("kind, message", postrun.BAD_RAW + [
    ("v(if_q_n)", "no vector 'v(if_q_n)'"),
    ("v(xdut.lo_qt_n)", "no vector 'v(xdut.lo_qt_n)'"),
    ("v(xdut.vcm_ref)", "no vector 'v(xdut.vcm_ref)'"),
    ("v(xdut.e)", "node xdut.e is not in the raw file"),
])
def test_bad_raw_fails(folders, tmp_path, kind, message):
    stderr = postrun.bad_raw_stderr(SCRIPT, folders["lead"], tmp_path, "mixer.raw", kind, VDD)
    assert message in stderr
