import numpy as np
import pytest

from meas import rawfile


@pytest.mark.parametrize("name", ["tran_binary.ngspice", "tran_ascii.ngspice"])
def test_transient_reads_back(tiny_raw, name):
    plot = rawfile.read_one(tiny_raw / name)
    assert plot.name == "Transient Analysis"
    assert plot.names == ["time", "v(in)", "v(out)", "v(x1.mid)"]
    time = plot.scale
    assert time.size == 62 and time[0] == 0.0 and time[-1] == pytest.approx(2e-9)
    assert np.all(np.diff(time) > 0)

    # pwl(0 0 1n 1 2n 1) into a 1k, 1k, 2k divider
    source = np.clip(time / 1e-9, 0.0, 1.0)
    assert np.allclose(plot["V(IN)"], source, atol=1e-12)
    assert np.allclose(plot["v(out)"], 0.5 * source, atol=1e-12)
    assert np.allclose(plot["v(x1.mid)"], 0.75 * source, atol=1e-12)


def test_binary_and_ascii_agree(tiny_raw):
    binary = rawfile.read_one(tiny_raw / "tran_binary.ngspice")
    ascii_ = rawfile.read_one(tiny_raw / "tran_ascii.ngspice")
    for name in binary.names:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-14, atol=0)


@pytest.mark.parametrize("name", ["ac_binary.ngspice", "ac_ascii.ngspice"])
def test_ac_reads_complex(tiny_raw, name):
    plot = rawfile.read_one(tiny_raw / name, "ac")
    frequency = plot["frequency"]
    assert not np.iscomplexobj(frequency)
    assert np.allclose(frequency, [1e8, 2e8, 3e8])

    # 1k into 1p
    expected = 1.0 / (1.0 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert np.allclose(plot["v(lp)"], expected, rtol=1e-12)
    assert np.allclose(plot["v(x1.mid)"], 0.75)
    assert np.allclose(plot["v(in)"], 1.0)


def test_wrong_plot_and_vector_fail(tiny_raw):
    with pytest.raises(rawfile.RawError, match="no plot named"):
        rawfile.read_one(tiny_raw / "ac_binary.ngspice", "tran")
    plot = rawfile.read_one(tiny_raw / "tran_binary.ngspice")
    assert "v(out)" in plot and "v(lp)" not in plot
    with pytest.raises(rawfile.RawError, match="no vector"):
        plot["v(lp)"]


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(rawfile.RawError, match="no such raw file"):
        rawfile.read(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawError, match="empty"):
        rawfile.read(empty)


@pytest.mark.parametrize("name", ["tran_binary.ngspice", "tran_ascii.ngspice", "ac_binary.ngspice", "ac_ascii.ngspice"])
@pytest.mark.parametrize("keep", [0.2, 0.6, 0.99])
def test_cut_short_fails(tiny_raw, tmp_path, name, keep):
    blob = (tiny_raw / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(blob[:int(keep * len(blob))])
    with pytest.raises(rawfile.RawError):
        rawfile.read(cut)


def test_garbled_ascii_fails(tiny_raw, tmp_path):
    text = (tiny_raw / "tran_ascii.ngspice").read_text()
    for bad in (text.replace("\t1.600000000000000e-03", "\tabc", 1),
                text.replace("\n 3\t", "\n x\t", 1),
                text.replace("No. Points: 62", "No. Points: 63"),
                "not a raw file\n"):
        path = tmp_path / "bad.raw"
        path.write_text(bad)
        with pytest.raises(rawfile.RawError):
            rawfile.read(path)
