import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import netlist, rawfile, vce

CASES = Path(__file__).parent / "cases"


def plot_of(time, voltages):
    data = {"time": np.asarray(time, dtype=float)}
    data.update({f"v({node})": np.asarray(v, dtype=float) for node, v in voltages.items()})
    return rawfile.Plot("test", "Transient Analysis", list(data), data)


def unit(path, collector, emitter):
    return netlist.Instance(path, "npn13g2", (collector, "b", emitter, "0"))


TIME = [0.0, 10e-9, 20e-9, 70e-9, 120e-9]
DEVICES = [unit("xa.xq1_1", "c1", "e1"), unit("xa.xq1_2", "c2", "0"), unit("xb.xq7", "c3", "e1")]


def test_group_names():
    assert vce.group_of("xdut.xcore.xmm.xq11_3") == "xdut.xcore.xmm.xq11"
    assert vce.group_of("xdut.xcore.xqi.xqa1") == "xdut.xcore.xqi.xqa1"
    assert vce.group_of("xq_12") == "xq"
    assert vce.group_of("xa_1.xq") == "xa_1.xq"


# Worst in the first device, then in the last
@pytest.mark.parametrize("first_high", [True, False])
def test_extremes_both_orders(first_high):
    high, low = [0, 2.0, 1.4, 0.9, 1.0], [0, 0.1, 0.5, 0.2, 0.6]
    middle = [0, 1.0, 0.8, 0.8, 0.8]
    voltages = {
        "c1": np.add(high if first_high else low, 0.3),
        "e1": [0.3] * 5,
        "c2": middle,
        "c3": np.add(low if first_high else high, 0.3),
    }
    result = vce.extremes(plot_of(TIME, voltages), DEVICES, 20e-9, 120e-9)
    top, bottom = ("xa.xq1_1", "xb.xq7") if first_high else ("xb.xq7", "xa.xq1_1")
    assert (result.max_v, result.max_device) == (pytest.approx(1.4), top)
    assert (result.min_v, result.min_device) == (pytest.approx(0.2), bottom)
    group = result.groups["xa.xq1"]
    assert group == ((pytest.approx(0.8), pytest.approx(1.4)) if first_high
                     else (pytest.approx(0.2), pytest.approx(0.8)))
    assert set(result.groups) == {"xa.xq1", "xb.xq7"}


def test_window_edges_interpolated():
    voltages = {"c1": [0, 0, 0, 1.0, 0.5], "e1": [0] * 5, "c2": [0.6] * 5, "c3": [0.6] * 5}
    result = vce.extremes(plot_of(TIME, voltages), DEVICES, 45e-9, 95e-9)
    assert result.max_v == pytest.approx(1.0)
    assert result.min_v == pytest.approx(0.5)
    assert result.min_device == "xa.xq1_1"


def test_missing_node_fails():
    voltages = {"c1": [1] * 5, "e1": [0] * 5, "c2": [1] * 5}
    with pytest.raises(vce.VceError, match="node c3 is not in the raw file"):
        vce.extremes(plot_of(TIME, voltages), DEVICES, 20e-9, 120e-9)


def test_short_transient_and_no_devices_fail():
    voltages = {"c1": [1] * 5, "e1": [0] * 5, "c2": [1] * 5, "c3": [1] * 5}
    with pytest.raises(vce.VceError, match="does not cover"):
        vce.extremes(plot_of(TIME, voltages), DEVICES, 20e-9, 130e-9)
    with pytest.raises(vce.VceError, match="no devices"):
        vce.extremes(plot_of(TIME, voltages), [], 20e-9, 120e-9)


def test_save_lines():
    lines = vce.save_lines(DEVICES, per_line=2)
    assert lines == [".save v(c1) v(e1)", ".save v(c2) v(c3)"]


# ngspice writes the raw file, so the names must match its own flattening
def test_command_line_end_to_end(tmp_path, capsys):
    deck = tmp_path / "bench.sp"
    shutil.copy(CASES / "vce" / "bench.sp", deck)
    (tmp_path / "save.spice").write_text("")
    assert vce.main(["--save", str(deck)]) == 0
    (tmp_path / "save.spice").write_text(capsys.readouterr().out)

    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    assert vce.main([str(tmp_path / "vce.raw"), str(deck), "--start", "20e-9", "--stop", "80e-9"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["vce_max_v"]) == pytest.approx(1.38, abs=1e-6)
    assert float(figures["vce_min_v"]) == pytest.approx(0.4, abs=1e-6)
    assert "# vce_max_v at xq9" in lines
    assert "# vce_min_v at xu.xq_2" in lines
    assert "# xu.xq  0.4000  0.7800" in lines


def test_command_line_fails_on_missing_node(tmp_path, capsys):
    deck = tmp_path / "bench.sp"
    shutil.copy(CASES / "vce" / "bench.sp", deck)
    (tmp_path / "save.spice").write_text(".save v(t)\n")
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert vce.main([str(tmp_path / "vce.raw"), str(deck), "--stop", "80e-9"]) == 1
    assert "not in the raw file" in capsys.readouterr().err
