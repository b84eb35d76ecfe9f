import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import loopgain, rawfile

DECK = Path(__file__).parent / "cases" / "loopgain" / "two_pole.sp"


def _deck_params():
    line = next(l for l in DECK.read_text().splitlines() if l.startswith(".param"))
    units = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "p": 1e-12}
    params = {}
    for name, number, unit in re.findall(r"(\w+)=([\d.]+)([a-z]*)", line):
        params[name] = float(number) * units.get(unit, 1.0)
    return params


def expected_loop_gain(freq, c2_scale=1.0):
    p = _deck_params()
    s = 2j * np.pi * np.asarray(freq)
    z1 = 1 / (2 / p["r1"] + s * 2 * p["c1"])
    z2 = 1 / (1 / p["r2"] + s * p["c2"] * c2_scale)
    return p["g1"] * p["g2"] * z1 * z2


@pytest.fixture(scope="module")
def runs(tmp_path_factory, ngspice_run):
    names = [f"{name}.raw" for name in ("pm60_vinj", "pm60_iinj", "slow_vinj", "slow_iinj")]
    return ngspice_run(tmp_path_factory.mktemp("loopgain"), DECK, names, timeout=300)


def _loop(runs, case="pm60"):
    return loopgain.read_runs(runs / f"{case}_vinj.raw", runs / f"{case}_iinj.raw", "v(x)", "i(vprobe)")


def _analytic_margin(c2_scale=1.0):
    freq = np.logspace(1, 9, 200001)
    return loopgain.margins(freq, expected_loop_gain(freq, c2_scale))


# known answer

def test_known_margin(runs):
    freq, loop = _loop(runs)
    result = loopgain.margins(freq, loop)
    assert result["phase_margin_deg"] == pytest.approx(60.0, abs=1.0)
    assert result["crossover_hz"] == pytest.approx(579.65e3, rel=0.02)
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(670.0), abs=0.1)
    assert not result["positive_feedback"]


def test_loop_gain_follows_the_network(runs):
    freq, loop = _loop(runs)
    expected = expected_loop_gain(freq)
    assert np.allclose(np.abs(loop), np.abs(expected), rtol=0.01)
    assert np.allclose(np.angle(loop / expected, deg=True), 0, atol=0.5)


def test_second_case_matches_analysis(runs):
    freq, loop = _loop(runs, "slow")
    result = loopgain.margins(freq, loop)
    analytic = _analytic_margin(c2_scale=2.0)
    assert result["phase_margin_deg"] == pytest.approx(analytic["phase_margin_deg"], abs=1.0)
    assert result["crossover_hz"] == pytest.approx(analytic["crossover_hz"], rel=0.02)
    assert result["phase_margin_deg"] < 50


# errors that the check must catch

def test_factor_of_two_in_gain_is_seen(runs):
    freq, loop = _loop(runs)
    doubled = loopgain.margins(freq, 2 * loop)
    assert abs(doubled["phase_margin_deg"] - 60.0) > 4
    assert doubled["crossover_hz"] > 1.3 * 579.65e3


def test_swapped_runs_give_a_failing_answer(runs):
    try:
        freq, loop = loopgain.read_runs(runs / "pm60_iinj.raw", runs / "pm60_vinj.raw", "v(x)", "i(vprobe)")
        margin = loopgain.margins(freq, loop)["phase_margin_deg"]
    except loopgain.LoopGainError:
        return
    assert abs(margin - 60.0) > 10


def test_reversed_probe_current_gives_a_failing_answer(runs):
    vinj = rawfile.read_one(runs / "pm60_vinj.raw")
    iinj = rawfile.read_one(runs / "pm60_iinj.raw")
    loop = loopgain.tian(vinj["v(x)"], -vinj["i(vprobe)"], iinj["v(x)"], -iinj["i(vprobe)"])
    try:
        margin = loopgain.margins(vinj.scale, loop)["phase_margin_deg"]
    except loopgain.LoopGainError:
        return
    assert abs(margin - 60.0) > 10


def test_positive_feedback_fails(runs):
    freq, loop = _loop(runs)
    result = loopgain.margins(freq, -loop)
    assert result["positive_feedback"]
    assert result["phase_margin_deg"] < 0


def test_single_voltage_injection_reads_wrong(runs):
    # the break is at a high-impedance node, which is why two injections are needed
    vinj = rawfile.read_one(runs / "pm60_vinj.raw")
    single = -vinj["v(a)"] / vinj["v(x)"]
    assert abs(20 * np.log10(abs(single[0]) / 670.0)) > 3


def test_no_crossing_fails(runs):
    freq, loop = _loop(runs)
    with pytest.raises(loopgain.LoopGainError, match="never crosses 0 dB"):
        loopgain.margins(freq, loop * 1e-4)


# command line

def _cli(runs, *cases, node="x", current="vprobe"):
    argv = ["--dir", str(runs), "--node", node, "--current", current]
    for case in cases:
        argv += ["--case", *case]
    return loopgain.main(argv)


def _figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("order", [("pm60", "slow"), ("slow", "pm60")])
def test_worst_case_in_either_order(runs, capsys, order):
    status = _cli(runs, *[(name, f"{name}_vinj.raw", f"{name}_iinj.raw") for name in order])
    figures = _figures(capsys.readouterr().out)
    assert status == 0
    assert figures["phase_margin_pm60_deg"] == pytest.approx(60.0, abs=1.0)
    assert figures["phase_margin_slow_deg"] < 50
    assert figures["phase_margin_deg"] == figures["phase_margin_slow_deg"]
    assert figures["loop_crossover_mhz"] == figures["loop_crossover_slow_mhz"]


def _bad_file(runs, tmp_path, kind):
    path = tmp_path / f"{kind}.raw"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "garbled":
        path.write_bytes(b"Title: nothing\nthis is not a raw file\n\x00\x17\xff")
    elif kind == "truncated":
        blob = (runs / "pm60_iinj.raw").read_bytes()
        path.write_bytes(blob[: len(blob) - 100])
    return path


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "truncated"])
def test_bad_raw_file_fails(runs, tmp_path, capsys, kind):
    bad = _bad_file(runs, tmp_path, kind)
    shutil.copy(runs / "pm60_vinj.raw", tmp_path)
    status = _cli(tmp_path, ("pm60", "pm60_vinj.raw", bad.name))
    captured = capsys.readouterr()
    assert status != 0
    assert "error" in captured.err
    assert "phase_margin_deg" not in captured.out


def test_missing_vector_fails(runs, capsys):
    status = _cli(runs, ("pm60", "pm60_vinj.raw", "pm60_iinj.raw"), node="xdut.gate")
    captured = capsys.readouterr()
    assert status != 0
    assert "no vector 'xdut.gate'" in captured.err


def test_command_exits_non_zero_on_a_missing_file(tmp_path):
    result = subprocess.run(
        ["python3", "-m", "meas.loopgain", "--dir", str(tmp_path), "--node", "x", "--current", "vprobe",
         "--case", "pm60", "a.raw", "b.raw"],
        cwd=Path(__file__).parent.parent, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr
