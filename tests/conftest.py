import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).parent / "cases"


def run_deck(folder, deck, outputs, timeout=120):
    """Run 'ngspice -b' on a copy of deck in folder and check that it wrote outputs."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; it makes the raw files these tests read")
    shutil.copy(deck, folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.I | re.M), log
    for name in outputs:
        assert (folder / name).is_file(), f"ngspice wrote no {name}\n{log}"
    return folder


@pytest.fixture(scope="session")
def ngspice_run():
    """run_deck, for test modules that make raw files of their own."""
    return run_deck


@pytest.fixture(scope="session")
def tiny_raw(tmp_path_factory):
    """Folder with the raw files ngspice writes from cases/raw/tiny.sp."""
    names = ["tran_binary.ngspice", "tran_ascii.ngspice", "ac_binary.ngspice", "ac_ascii.ngspice"]
    return run_deck(tmp_path_factory.mktemp("raw"), CASES / "raw" / "tiny.sp", names)


@pytest.fixture(scope="session")
def noise_raw(tmp_path_factory):
    """Folder with the raw files ngspice writes from cases/noise/divider.sp."""
    return run_deck(tmp_path_factory.mktemp("noise"), CASES / "noise" / "divider.sp", ["divider.raw", "quiet.raw"])
