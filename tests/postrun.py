"""Running a bench post script the way signoff does, on small stand-in decks."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def post(script, folder, vdd, args=(), env=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), **(env or {}))
    return subprocess.Popen(["python3", script, *args], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def figures(stdout):
    lines = [line for line in stdout.splitlines() if not line.startswith("#")]
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


def simulate(deck, cases, factory, prefix):
    """Run the deck once per case, in parallel, with the case's values as .param lines in params.spice."""
    folders, jobs = {}, {}
    for case, values in cases.items():
        folder = factory.mktemp(f"{prefix}_{case}")
        shutil.copy(deck, folder / "run.sp")
        (folder / "params.spice").write_text(
            ".param " + " ".join(f"{name}={value!r}" for name, value in values.items()) + "\n")
        jobs[case] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        folders[case] = folder
    for job in jobs.values():
        log, _ = job.communicate()
        assert job.returncode == 0, log
    return folders


def outputs(script, folders, vdd, args=(), env=None):
    jobs = {case: post(script, folder, vdd, args, env) for case, folder in folders.items()}
    result = {}
    for case, job in jobs.items():
        stdout, stderr = job.communicate()
        assert job.returncode == 0, stderr
        result[case] = stdout
    return result


# spoiled raw files every post script must refuse, with the reader's message
BAD_RAW = [
    ("missing", "no such raw file"),
    ("empty", "empty raw file"),
    ("cut", "binary data cut off"),
    ("garbled", "no valid 'no. variables'"),
    ("v(xrf.emf)", "no vector 'v(xrf.emf)'"),
]


def spoil(blob, kind):
    header, mark, data = blob.partition(b"Binary:\n")
    if kind == "empty":
        return b""
    if kind == "cut":
        return blob[:len(blob) // 2]
    if kind == "garbled":
        return header.replace(b"No. Variables:", b"No. Vectors:") + mark + data
    return header.replace(f"\t{kind}\t".encode(), b"\tv(gone)\t") + mark + data


def bad_raw_stderr(script, source, folder, raw, kind, vdd, args=()):
    """Copy a good run folder with its raw file spoiled (or missing) and return the failed post run's stderr."""
    for name in ("run.sp", "params.spice"):
        shutil.copy(source / name, folder / name)
    if kind != "missing":
        (folder / raw).write_bytes(spoil((source / raw).read_bytes(), kind))
    job = post(script, folder, vdd, args)
    _, stderr = job.communicate()
    assert job.returncode != 0
    return stderr
