import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).parent / "cases" / "post" / "mixer.sp"
VDD = 1.2
EMF = 6.324555e-3  # -40 dBm available
FIGURES = {"cg_db", "if_amplitude_mv", "lo_min_mv", "power_mw", "vce_max_v", "vce_min_v"}

# Peak amplitudes (V): a negative IF amplitude swaps if_p and if_n
CASES = {
    "base": dict(if_amp=0.05, lo_i_amp=0.3, lo_q_amp=0.45),
    "swapped": dict(if_amp=-0.05, lo_i_amp=0.45, lo_q_amp=0.25),
    "double": dict(if_amp=0.1, lo_i_amp=0.3, lo_q_amp=0.45),
}


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.Popen(["python3", "benches/mixer_post.py"], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def figures(stdout):
    lines = [line for line in stdout.splitlines() if not line.startswith("#")]
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


# Simulations and post runs go in parallel to keep the suite short
@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    folders, jobs = {}, {}
    for case, amplitudes in CASES.items():
        folder = tmp_path_factory.mktemp(f"mixer_{case}")
        shutil.copy(DECK, folder / "run.sp")
        values = dict(amplitudes, emf_amp=EMF)
        (folder / "params.spice").write_text(
            ".param " + " ".join(f"{name}={value!r}" for name, value in values.items()) + "\n")
        jobs[case] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        folders[case] = folder
    for job in jobs.values():
        log, _ = job.communicate()
        assert job.returncode == 0, log
    return folders


@pytest.fixture(scope="module")
def outputs(folders):
    jobs = {case: post(folder) for case, folder in folders.items()}
    result = {}
    for case, job in jobs.items():
        stdout, stderr = job.communicate()
        assert job.returncode == 0, stderr
        result[case] = stdout
    return result


@pytest.mark.parametrize("case", CASES)
def test_figures(outputs, case):
    amplitudes = CASES[case]
    stdout = outputs[case]
    found = figures(stdout)
    assert set(found) == FIGURES

    if_amp = abs(amplitudes["if_amp"])
    assert found["cg_db"] == pytest.approx(20 * math.log10(if_amp / EMF) - 10, abs=0.02)
    assert found["if_amplitude_mv"] == pytest.approx(1e3 * if_amp, rel=1e-3)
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
    gain = {case: figures(stdout)["cg_db"] for case, stdout in outputs.items()}
    assert gain["swapped"] == pytest.approx(gain["base"], abs=1e-3)
    assert gain["double"] - gain["base"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def spoil(blob, kind):
    header, mark, data = blob.partition(b"Binary:\n")
    if kind == "empty":
        return b""
    if kind == "cut":
        return blob[:len(blob) // 2]
    if kind == "garbled":
        return header.replace(b"No. Variables:", b"No. Vectors:") + mark + data
    return header.replace(f"\t{kind}\t".encode(), b"\tv(gone)\t") + mark + data


@pytest.mark.parametrize("kind, message", [
    ("missing", "no such raw file"),
    ("empty", "empty raw file"),
    ("cut", "binary data cut off"),
    ("garbled", "no valid 'no. variables'"),
    ("v(xrf.emf)", "no vector 'v(xrf.emf)'"),
    ("v(xdut.e)", "node xdut.e is not in the raw file"),
])
def test_bad_raw_fails(folders, tmp_path, kind, message):
    source = folders["base"]
    for name in ("run.sp", "params.spice"):
        shutil.copy(source / name, tmp_path / name)
    if kind != "missing":
        (tmp_path / "mixer.raw").write_bytes(spoil((source / "mixer.raw").read_bytes(), kind))
    job = post(tmp_path)
    _, stderr = job.communicate()
    assert job.returncode != 0
    assert message in stderr
