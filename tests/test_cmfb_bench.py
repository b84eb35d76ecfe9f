"""benches/cmfb.py on a one-transistor loop: the loop gain that it reads through its probed copy of the cell
against the same loop opened by hand, and the inputs that must stop it."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import rawfile

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "cmfb"
BENCH = ROOT / "benches" / "cmfb.py"
ARGS = ["--deck", str((CASES / "loop.sp").relative_to(ROOT)), "--case", "test", "loop_vinj.raw", "loop_iinj.raw"]


def _kit_header(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (kit / "cornerHBT.lib").is_file():
        pytest.fail(f"no kit models in {kit}")
    header = folder / "header.spice"
    header.write_text(f".lib {kit / 'cornerHBT.lib'} hbt_typ\n.param vdd=3.3\n.temp 27\n")
    return header


def _bench(folder, cell="amp_t", netlist=CASES / "cells.spice", drop=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(_kit_header(folder)),
               SIGNOFF_NETLIST=str(netlist))
    env.pop(drop, None)
    return subprocess.run([sys.executable, str(BENCH), "--cell", cell, *ARGS], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def _figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmfb")
    result = _bench(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, _figures(result.stdout)


def test_probe_reads_the_loop_opened_by_hand(bench_run):
    folder, figures = bench_run
    shutil.copy(CASES / "open.sp", folder)
    result = subprocess.run(["ngspice", "-b", "open.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    plot = rawfile.read_one(folder / "open.raw")
    open_db = 20 * np.log10(abs(np.asarray(plot["v(open_gain)"])[0]))
    # about 8 dB at DC, so a factor of 2 (6 dB) misses; with the probe's nodes swapped the bench reads
    # -29 dB at DC, never crosses 0 dB and stops
    assert 6 < open_db < 10
    assert figures["cmfb_dc_gain_test_db"] == pytest.approx(open_db, abs=0.1)
    assert figures["cmfb_vcm_error_mv"] == 0.5
    assert figures["phase_margin_deg"] == figures["phase_margin_test_deg"]


def test_probed_copy_cuts_only_the_driver(bench_run):
    folder, _ = bench_run
    text = (folder / "cells_probed.spice").read_text()
    assert "XQ1 cmfb_out b e vss npn13G2 Nx=1" in text
    assert "Vloop gate cmfb_out 0" in text and "RC vdd gate 10k" in text
    assert text.startswith("* written by benches/cmfb.py from cells.spice")


@pytest.mark.parametrize("change, message", [
    (dict(drop="SIGNOFF_NETLIST"), "not set: SIGNOFF_NETLIST"),
    (dict(cell="nocell_t"), "no subckt nocell_t"),
    (dict(netlist=CASES / "absent.spice"), "No such file"),
])
def test_bad_inputs_fail(tmp_path, change, message):
    result = _bench(tmp_path, **change)
    assert result.returncode == 1
    assert message in result.stderr


def _module():
    spec = importlib.util.spec_from_file_location("cmfb_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_printed_figure_must_appear_once():
    cmfb = _module()
    assert cmfb.printed("x\ncmfb_vcm_error_mv = -1.25e-1\n", "cmfb_vcm_error_mv") == -0.125
    for log in ("no figure here\n", "cmfb_vcm_error_mv = 1\ncmfb_vcm_error_mv = 2\n"):
        with pytest.raises(cmfb.BenchError, match="not once"):
            cmfb.printed(log, "cmfb_vcm_error_mv")
    with pytest.raises(ValueError):
        cmfb.printed("cmfb_vcm_error_mv = nan?\n", "cmfb_vcm_error_mv")
