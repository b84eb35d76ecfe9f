import importlib.util
import math
import shutil
from pathlib import Path

import pytest

import postrun
from meas import noise, rawfile

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "noise_iq"
SCRIPT = "benches/noise_iq_post.py"
VDD = 3.3
TEMP = {"SIGNOFF_TEMP": "27"}

EMF = 2 * math.sqrt(2 * 50 * 1e-7)  # -40 dBm available
PIN = 500 / 550  # the stand-in generator's 500 Ohm shunt against its 50 Ohm
QUADS = {"i": ("ib", "it"), "q": ("qb", "qt")}
FIGURES = {"nf_dsb_db", "nf_rf_db", "noise_if_share", "gain_v_db", "lo_frozen_mv"} | {
    f"{name}_{channel}{unit}" for channel in "iq"
    for name, unit in (("nf_dsb", "_db"), ("nf_rf", "_db"), ("noise_if_share", ""), ("gain_v", "_db"))}

# Weights of each stand-in part into the channel sums (tests/cases/noise_iq/pair.spice). Every part is a
# 1 kOhm resistor, and the quads' weights are per volt of frozen base voltage.
BASE = dict(vdd=VDD, rn=1000.0, cross=0.2, k_i=2.0, k_q=2.5, f_i=1.0, f_q=0.9, e_i=1.0, e_q=1.2)

# In "i" channel I is the worse and in "q" channel Q, and the channels' quads are off 90 degrees by
# +2.5 and -1.5 degrees. In "q" the quads of channel I lead those of "i" by 30 degrees.
CASES_BY_NAME = {
    "i": BASE | dict(s_i=0.1, s_q=0.1, h_i=0.12, h_q=0.08, if_i_amp=0.019, if_q_amp=0.02,
                     lo_ib_amp=0.21, lo_ib_phase=22.5, lo_it_amp=0.2, lo_it_phase=115.0,
                     lo_qb_amp=0.19, lo_qb_phase=66.0, lo_qt_amp=0.22, lo_qt_phase=157.5),
    "q": BASE | dict(s_i=0.05, s_q=0.15, h_i=0.1, h_q=0.1, if_i_amp=0.025, if_q_amp=0.012,
                     lo_ib_amp=0.25, lo_ib_phase=-7.5, lo_it_amp=0.23, lo_it_phase=82.5,
                     lo_qb_amp=0.2, lo_qb_phase=69.0, lo_qt_amp=0.18, lo_qt_phase=157.5),
}


def expected(values, channel):
    """F_rf, F_dsb and G_v of a channel of the stand-in, from its weights."""
    unit = values["rn"] / (50 * PIN ** 2)
    f_rf = 1 + 50 / 500 + (2 * values[f"s_{channel}"] ** 2 + 5 * values[f"h_{channel}"] ** 2) * unit

    # IF side in units of 4kT: the other channel's own half, the IF amplifier and the quads' mean square
    quads = sum(values[f"lo_{quad}_amp"] ** 2 / 2 for quad in QUADS[channel])
    n_if = values[f"e_{channel}"] ** 2 * values["rn"] * (
        5 * values["cross"] ** 2 + values[f"f_{channel}"] ** 2 + values[f"k_{channel}"] ** 2 * quads)
    gain = values[f"if_{channel}_amp"] / EMF
    return f_rf, f_rf + n_if / (2 * gain ** 2 * 50), gain


def db(factor):
    return 10 * math.log10(factor)


def stand_in_deck(folder):
    """The real deck with the stand-in pair and generator in place of the circuit."""
    text = (ROOT / "benches" / "iq" / "noise.sp").read_text()
    swaps = {".include spice/core_iq.spice": ".include params.spice",
             ".include spice/impari_iq.spice": f".include {CASES / 'pair.spice'}",
             ".include benches/rf_drive.spice": f".include {CASES / 'rf_drive.spice'}",
             ".include benches/lo_drive.spice": f".include {ROOT / 'benches' / 'lo_drive.spice'}"}
    for old, new in swaps.items():
        assert text.count(old + "\n") == 1, old
        text = text.replace(old + "\n", new + "\n")
    deck = folder / "noise.sp"
    deck.write_text(text)
    return deck


@pytest.fixture(scope="module")
def post_module():
    spec = importlib.util.spec_from_file_location("noise_iq_post", ROOT / "benches" / "noise_iq_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    deck = stand_in_deck(tmp_path_factory.mktemp("noise_iq_deck"))
    return postrun.simulate(deck, CASES_BY_NAME, tmp_path_factory, "noise_iq")


@pytest.fixture(scope="module")
def outputs(folders):
    return postrun.outputs(SCRIPT, folders, VDD, env=TEMP)


# known answers, both orders of the worse channel

@pytest.mark.parametrize("name", CASES_BY_NAME)
def test_channel_figures(outputs, name):
    values = CASES_BY_NAME[name]
    found = postrun.figures(outputs[name])
    assert set(found) == FIGURES

    for channel in "iq":
        f_rf, f_dsb, gain = expected(values, channel)
        assert found[f"nf_rf_{channel}_db"] == pytest.approx(db(f_rf), abs=0.002)
        assert found[f"nf_dsb_{channel}_db"] == pytest.approx(db(f_dsb), abs=0.01)
        assert found[f"noise_if_share_{channel}"] == pytest.approx((f_dsb - f_rf) / f_dsb, abs=0.002)
        # the EMF is read from 4 ps steps, which shave 0.14% off its amplitude at 5.22 GHz
        assert found[f"gain_v_{channel}_db"] == pytest.approx(20 * math.log10(gain), abs=0.02)

    lo = min(values[f"lo_{quad}_amp"] for pair in QUADS.values() for quad in pair)
    assert found["lo_frozen_mv"] == pytest.approx(1e3 * lo, abs=0.2)


@pytest.mark.parametrize("name", CASES_BY_NAME)
def test_worse_channel(outputs, name):
    found = postrun.figures(outputs[name])
    values = CASES_BY_NAME[name]
    worse = max("iq", key=lambda channel: expected(values, channel)[1])
    assert worse == name
    assert found["nf_dsb_db"] == found[f"nf_dsb_{worse}_db"]
    assert found["nf_dsb_db"] > max(found[f"nf_dsb_{channel}_db"] for channel in "iq" if channel != worse) + 0.5
    for figure in ("nf_rf", "gain_v"):
        assert found[f"{figure}_db"] == found[f"{figure}_{worse}_db"]
    assert found["noise_if_share"] == found[f"noise_if_share_{worse}"]

    lines = outputs[name].splitlines()
    assert f"# worse noise figure in channel {worse.upper()}" in lines
    assert lines[0].startswith("# note: nf_dsb_db is an estimate")


# the deck's frozen LO, read back without the post script

def base_voltages(plot):
    return {quad: float((plot[f"v(xdut.lo_{quad}_p)"] - plot[f"v(xdut.lo_{quad}_n)"])[0])
            for pair in QUADS.values() for quad in pair}


@pytest.mark.parametrize("name", CASES_BY_NAME)
def test_rf_states_sit_midway(folders, name):
    values = CASES_BY_NAME[name]
    plots = rawfile.read(folders[name] / "noise_rf_phase.raw")
    assert len(plots) == 2
    for channel, plot in zip("iq", plots):
        bottom, top = (values[f"lo_{quad}_phase"] for quad in QUADS[channel])
        theta = math.radians((bottom + top) / 2)
        for quad, frozen in base_voltages(plot).items():
            amplitude, phase = values[f"lo_{quad}_amp"], math.radians(values[f"lo_{quad}_phase"])
            assert frozen == pytest.approx(amplitude * math.cos(theta - phase), abs=5e-4)
            if quad in QUADS[channel]:
                assert frozen / amplitude == pytest.approx(math.sqrt(0.5), abs=0.02)


@pytest.mark.parametrize("name", CASES_BY_NAME)
def test_if_phases_cover_one_period(folders, name):
    values = CASES_BY_NAME[name]
    plots = rawfile.read(folders[name] / "noise_phase.raw")
    assert len(plots) == 32
    for index, plot in enumerate(plots):
        theta = 2 * math.pi * index / 32
        for quad, frozen in base_voltages(plot).items():
            amplitude, phase = values[f"lo_{quad}_amp"], math.radians(values[f"lo_{quad}_phase"])
            assert frozen == pytest.approx(amplitude * math.cos(theta - phase), abs=5e-4)
    assert len(noise.read_noise_plots(folders[name] / "noise_if_i.raw")) == 32
    assert len(noise.read_noise_plots(folders[name] / "noise_if_q.raw")) == 32


# RF stage of each channel, by connection inside the micromixer

def test_stage_split(post_module, folders):
    stages, shared = post_module.rf_stages(folders["i"] / "run.sp", ROOT)
    prefix = "xdut.xcore.xmm."
    assert sorted(shared) == [prefix + "xq1_1", prefix + "xre1_1"]
    for channel, unit in (("i", "1"), ("q", "2")):
        own = [prefix + name for name in (f"xq11_{unit}", f"xq12_{unit}", f"xq2_{unit}", f"xre11_{unit}", f"xre2_{unit}")]
        assert sorted(stages[channel]) == sorted(shared + own + ["xrf.rshunt"])


@pytest.mark.parametrize("deck, message", [
    ("stage_cross.sp", "xdut.xcore.xmm.xrx joins nets of both channels"),
    ("stage_one_sided.sp", "no micromixer device of channel Q's own half"),
    ("stage_single.sp", "has no port i_p, i_n, q_p, q_n"),
    ("stage_none.sp", "no subcircuit instance at xdut.xcore.xmm"),
])
def test_stage_split_fails(post_module, deck, message):
    with pytest.raises(noise.NoiseError, match=message):
        post_module.rf_stages(CASES / deck, ROOT)


# spoiled and mismatched inputs

def spoiled_run(source, folder, raw, kind, env=TEMP):
    """Copy a good run folder, spoil one raw file (or remove it) and return the failed post run's stderr."""
    shutil.copytree(source, folder, dirs_exist_ok=True)
    blob = (source / raw).read_bytes()
    if kind == "missing":
        (folder / raw).unlink()
    elif kind == "end":
        (folder / raw).write_bytes(blob[:-8])
    else:
        (folder / raw).write_bytes(postrun.spoil(blob, kind))
    job = postrun.post(SCRIPT, folder, VDD, env=env)
    _, stderr = job.communicate()
    assert job.returncode != 0
    return stderr


@pytest.mark.parametrize("kind, message", postrun.BAD_RAW + [
    ("v(if_q_n)", "no vector 'v(if_q_n)'"),
    ("v(xdut.lo_qt_n)", "no vector 'v(xdut.lo_qt_n)'"),
])
def test_bad_transient_fails(folders, tmp_path, kind, message):
    assert message in spoiled_run(folders["i"], tmp_path, "noise_tran.raw", kind)


# A file cut at half its length ends between two plots when it holds an even number of them, so
# the reader takes it and the run counts catch it.
HALVED = {
    "noise_rf_i.raw": "noise_rf_i.raw: header cut off",
    "noise_rf_q.raw": "noise_rf_q.raw: header cut off",
    "noise_if_i.raw": "16 IF noise runs for channel I, 32 for channel Q",
    "noise_if_q.raw": "32 IF noise runs for channel I, 16 for channel Q",
    "noise_phase.raw": "noise_phase.raw: 16 frozen operating points for 32 noise runs",
    "noise_rf_phase.raw": "noise_rf_phase.raw: 1 frozen operating points for 2 noise runs",
}


@pytest.mark.parametrize("raw", HALVED)
@pytest.mark.parametrize("kind", ["missing", "end", "cut", "garbled"])
def test_bad_noise_raw_fails(folders, tmp_path, raw, kind):
    message = {"missing": "no such raw file", "end": "binary data cut off", "cut": HALVED[raw],
               "garbled": "no valid 'no. variables'"}[kind]
    assert message in spoiled_run(folders["q"], tmp_path, raw, kind)


@pytest.mark.parametrize("raw", ["noise_phase.raw", "noise_rf_phase.raw"])
def test_other_runs_lo_fails(folders, tmp_path, raw):
    # the frozen states of another LO must not pass for this run's
    shutil.copytree(folders["i"], tmp_path, dirs_exist_ok=True)
    shutil.copy(folders["q"] / raw, tmp_path / raw)
    job = postrun.post(SCRIPT, tmp_path, VDD, env=TEMP)
    _, stderr = job.communicate()
    assert job.returncode != 0
    assert f"{raw}, state 0: quad" in stderr


def test_other_channels_noise_fails(folders, tmp_path):
    # channel Q's IF runs hold one phase less than channel I's
    shutil.copytree(folders["i"], tmp_path, dirs_exist_ok=True)
    blob = (folders["i"] / "noise_if_q.raw").read_bytes()
    plots = blob.split(b"Title: ")
    (tmp_path / "noise_if_q.raw").write_bytes(b"Title: ".join(plots[:-1]))
    job = postrun.post(SCRIPT, tmp_path, VDD, env=TEMP)
    _, stderr = job.communicate()
    assert job.returncode != 0
    assert "32 IF noise runs for channel I, 31 for channel Q" in stderr


def test_wrong_temperature_fails(folders, tmp_path):
    # the deck ran at 27 C; the source's 4kTRs at 85 C is 19% higher
    shutil.copytree(folders["i"], tmp_path, dirs_exist_ok=True)
    job = postrun.post(SCRIPT, tmp_path, VDD, env={"SIGNOFF_TEMP": "85"})
    _, stderr = job.communicate()
    assert job.returncode != 0
    assert "channel I: source noise" in stderr
