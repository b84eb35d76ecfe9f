import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder with a header, a netlist and a probed core, and an empty store."""
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* typical sample 3\n.option seed=3 method=gear\n.temp 27\n")
    (folder / "cells.spice").write_text("* The cells of bench model\n.subckt core a b\nr1 a b 1k\n.ends\n")
    (folder / "core_probe.spice").write_text("* probed\n.subckt core_probe a b\nr1 a b 1k\n.ends\n")
    monkeypatch.setattr(model, "RUN_STORE", tmp_path / "store")
    env = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    return folder, env


def test_raw_names():
    assert model.raw_names("core_two_tone") == ["core_two_tone.raw"]
    assert model.raw_names("blocks_ac") == ["blocks_rf.raw", "blocks_if.raw", "blocks_cm.raw", "blocks_out.raw",
                                            "blocks_lo.raw"]


def test_template_without_raw_fails(tmp_path, monkeypatch):
    (tmp_path / "silent.sp").write_text("a deck that writes nothing\n.end\n")
    monkeypatch.setattr(model, "TEMPLATES", tmp_path)
    with pytest.raises(model.BenchError):
        model.raw_names("silent")


def test_key_ignores_comments_only(run):
    folder, env = run
    key = model.run_key(folder, "switching", env)
    (folder / "cells.spice").write_text("* The cells of bench model_check\n.subckt core a b\nr1 a b 1k\n.ends\n")
    assert model.run_key(folder, "switching", env) == key

    (folder / "header.spice").write_text("* typical sample 4\n.option seed=4 method=gear\n.temp 27\n")
    changed = model.run_key(folder, "switching", env)
    assert changed != key
    assert model.run_key(folder, "switching_half", env) != changed


def test_model_runs_are_never_stored(run):
    folder, env = run
    with pytest.raises(model.BenchError):
        model.run_key(folder, "model_mixer", env)


def test_store_and_fetch(run, tmp_path):
    folder, env = run
    (folder / "core_two_tone.raw").write_bytes(b"raw bytes 1")
    model.store_run(folder, "core_two_tone", env)

    other = tmp_path / "other"
    other.mkdir()
    for name in ("header.spice", "cells.spice", "core_probe.spice"):
        (other / name).write_text((folder / name).read_text())
    other_env = {"SIGNOFF_HEADER": str(other / "header.spice"), "SIGNOFF_NETLIST": str(other / "cells.spice")}
    assert model.fetch_run(other, "core_two_tone", other_env)
    assert (other / "core_two_tone.raw").read_bytes() == b"raw bytes 1"
    assert "not simulated" in (other / "core_two_tone.log").read_text()


def test_fetch_misses_a_partial_run(run):
    folder, env = run
    for raw in model.raw_names("blocks_ac")[:-1]:
        (folder / raw).write_bytes(b"ac")
    (folder / "blocks_lo.raw").write_bytes(b"ac")
    model.store_run(folder, "blocks_ac", env)
    (model.RUN_STORE / model.run_key(folder, "blocks_ac", env) / "blocks_lo.raw").unlink()
    assert not model.fetch_run(folder, "blocks_ac", env)


def test_missing_netlist_fails(run):
    folder, env = run
    (folder / "cells.spice").unlink()
    with pytest.raises(FileNotFoundError):
        model.run_key(folder, "switching", env)
