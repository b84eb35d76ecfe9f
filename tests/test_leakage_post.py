from pathlib import Path

import pytest

import postrun

DECK = Path(__file__).parent / "cases" / "post" / "leakage.sp"
SCRIPT = "benches/leakage_post.py"
VDD = 1.2

# 5.2 GHz across the generator resistance (V peak) and the expected dBm, with strong neighbours in every case;
# the LO is 0.2 V peak across 50 Ohm, and across the 2k IF load 20 mV of LO is -40 dBm and 2 mV of 2LO -60 dBm
NEIGHBOURS = dict(common_amp=5e-3, rf_amp=50e-3, lo_amp=0.2, if_lo_amp=20e-3, if_lo2_amp=2e-3)
CASES = {
    "1mv": (1e-3, -50.0),
    "10mv": (10e-3, -30.0),
    "off": (0.0, None),
}


@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    cases = {case: dict(NEIGHBOURS, leak_amp=leak) for case, (leak, _) in CASES.items()}
    return postrun.simulate(DECK, cases, tmp_path_factory, "leakage")


@pytest.fixture(scope="module")
def outputs(folders):
    return postrun.outputs(SCRIPT, folders, VDD)


@pytest.mark.parametrize("case", CASES)
def test_power_into_generator(outputs, case):
    found = postrun.figures(outputs[case])
    assert set(found) == {"p2lo_dbm", "lo_if_dbm", "lo2_if_dbm"}
    assert found["lo_if_dbm"] == pytest.approx(-40.0, abs=0.02)
    assert found["lo2_if_dbm"] == pytest.approx(-60.0, abs=0.02)
    expected = CASES[case][1]
    if expected is None:
        assert found["p2lo_dbm"] < -120
    else:
        assert found["p2lo_dbm"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("kind, message", postrun.BAD_RAW + [
    ("v(xdut.xcore.tail_n)", "no vector 'v(xdut.xcore.tail_n)'"),
    ("v(if_p)", "no vector 'v(if_p)'"),
])
def test_bad_raw_fails(folders, tmp_path, kind, message):
    stderr = postrun.bad_raw_stderr(SCRIPT, folders["1mv"], tmp_path, "leakage.raw", kind, VDD)
    assert message in stderr


# The pair's bench: two channels, each with its own LO and 2LO across its pins, the larger of each printed
PAIR_DECK = Path(__file__).parent / "cases" / "post" / "leakage_iq.sp"
PAIR_ARGS = ["--channel", "i", "if_i_p", "if_i_n", "--channel", "q", "if_q_p", "if_q_n",
             "--ripple", "tail_i_p", "xdut.tail_i_p", "--ripple", "rf", "rf"]
# 20 mV of LO is -40 dBm in 2 kOhm, 6.3246 mV of 2LO -50 dBm and 2 mV -60 dBm
PAIR_CASES = {
    "i_lo_q_lo2": dict(leak_amp=1e-3, i_lo_amp=20e-3, q_lo_amp=2e-3, i_lo2_amp=2e-3, q_lo2_amp=6.3246e-3),
    "q_lo_i_lo2": dict(leak_amp=1e-3, i_lo_amp=2e-3, q_lo_amp=20e-3, i_lo2_amp=6.3246e-3, q_lo2_amp=2e-3),
}
PAIR_EXPECTED = {
    "i_lo_q_lo2": dict(lo_if_i_dbm=-40, lo_if_q_dbm=-60, lo2_if_i_dbm=-60, lo2_if_q_dbm=-50, lo_if_dbm=-40, lo2_if_dbm=-50),
    "q_lo_i_lo2": dict(lo_if_i_dbm=-60, lo_if_q_dbm=-40, lo2_if_i_dbm=-50, lo2_if_q_dbm=-60, lo_if_dbm=-40, lo2_if_dbm=-50),
}


@pytest.fixture(scope="module")
def pair_folders(tmp_path_factory):
    return postrun.simulate(PAIR_DECK, PAIR_CASES, tmp_path_factory, "leakage_iq")


@pytest.mark.parametrize("case", PAIR_CASES)
def test_pair_takes_the_larger_channel(pair_folders, case):
    stdout = postrun.outputs(SCRIPT, {case: pair_folders[case]}, VDD, PAIR_ARGS)[case]
    found = postrun.figures(stdout)
    assert set(found) == {"p2lo_dbm", *PAIR_EXPECTED[case]}
    assert found["p2lo_dbm"] == pytest.approx(-50.0, abs=0.02)
    for name, value in PAIR_EXPECTED[case].items():
        assert found[name] == pytest.approx(value, abs=0.02), name
    picked = "i" if case.startswith("i") else "q"
    assert f"# larger lo_if in channel {picked}" in stdout.splitlines()
    assert "# 5.2 GHz at tail_i_p (xdut.tail_i_p):" in stdout


@pytest.mark.parametrize("kind, message", [("v(if_q_n)", "no vector 'v(if_q_n)'"),
                                           ("v(xdut.tail_i_p)", "no vector 'v(xdut.tail_i_p)'")])
def test_pair_missing_vector_fails(pair_folders, tmp_path, kind, message):
    stderr = postrun.bad_raw_stderr(SCRIPT, pair_folders["i_lo_q_lo2"], tmp_path, "leakage.raw", kind, VDD, PAIR_ARGS)
    assert message in stderr
