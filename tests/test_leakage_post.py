import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).parent / "cases" / "post" / "leakage.sp"

# 5.2 GHz across the generator resistance (V peak) and the expected dBm, with strong neighbours in every case
NEIGHBOURS = dict(common_amp=5e-3, rf_amp=50e-3, lo_amp=0.5)
CASES = {
    "1mv": (1e-3, -50.0),
    "10mv": (10e-3, -30.0),
    "off": (0.0, None),
}


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.Popen(["python3", "benches/leakage_post.py"], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def figures(stdout):
    lines = [line for line in stdout.splitlines() if not line.startswith("#")]
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


# Simulations and post runs go in parallel to keep the suite short
@pytest.fixture(scope="module")
def folders(tmp_path_factory):
    folders, jobs = {}, {}
    for case, (leak, _) in CASES.items():
        folder = tmp_path_factory.mktemp(f"leakage_{case}")
        shutil.copy(DECK, folder / "run.sp")
        values = dict(NEIGHBOURS, leak_amp=leak)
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
def test_power_into_generator(outputs, case):
    found = figures(outputs[case])
    assert set(found) == {"p2lo_dbm"}
    expected = CASES[case][1]
    if expected is None:
        assert found["p2lo_dbm"] < -120
    else:
        assert found["p2lo_dbm"] == pytest.approx(expected, abs=0.02)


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
    ("v(xdut.xcore.tail_n)", "no vector 'v(xdut.xcore.tail_n)'"),
])
def test_bad_raw_fails(folders, tmp_path, kind, message):
    source = folders["1mv"]
    for name in ("run.sp", "params.spice"):
        shutil.copy(source / name, tmp_path / name)
    if kind != "missing":
        (tmp_path / "leakage.raw").write_bytes(spoil((source / "leakage.raw").read_bytes(), kind))
    job = post(tmp_path)
    _, stderr = job.communicate()
    assert job.returncode != 0
    assert message in stderr
