import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import attribution  # noqa: E402

CORE = """.subckt pair a b vss
XQ1 a b vss vss npn13G2 Nx=1
XR1 a vss vss rppd w=1e-6 l=2e-6 m=1
.ends
.subckt core a b c d vss
xlow a b vss pair
xhigh c d vss pair
.ends core
"""

POST = """cg_30_db = 10.3
if_offset_mv = {offset}
if_offset_abs_mv = 1.0
core_offset_mv = -2.5
chain_offset_mv = 0.5
iip2_dbm = {iip2}
rejection_db = 33.1
"""


def sample(offset, iip2=30.0, rejection=33.0, core=0.0, chain=0.0):
    return {"if_offset_mv": offset, "core_offset_mv": core, "chain_offset_mv": chain, "iip2_dbm": iip2,
            "rejection_db": rejection}


def test_devices_by_name():
    text, count = attribution.switch_off_devices(CORE, [r"XQ\d"])
    assert count == 1
    assert "XQ1 a b vss vss npn13G2 Nx=1 mm_ok=0" in text
    assert "XR1 a vss vss rppd w=1e-6 l=2e-6 m=1\n" in text


def test_no_device_matches():
    with pytest.raises(attribution.AttributionError):
        attribution.switch_off_devices(CORE, [r"XMP\d+"])


def test_one_instance_of_a_shared_cell():
    text, count = attribution.switch_off_instances(CORE, ["xhigh"])
    assert count == 2
    assert "xhigh c d vss pair_xhigh" in text
    assert "xlow a b vss pair\n" in text
    copy = attribution.subckt(text, "pair_xhigh")
    assert copy.count("mm_ok=0") == 2
    assert "mm_ok" not in attribution.subckt(text, "pair")


def test_missing_instance():
    with pytest.raises(attribution.AttributionError):
        attribution.switch_off_instances(CORE, ["xmid"])


def test_read_sample(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(POST.format(offset=-12.25, iip2=28.5))
    values = attribution.read_sample(path)
    assert values["if_offset_mv"] == -12.25
    assert values["iip2_dbm"] == 28.5
    assert values["core_offset_mv"] == -2.5


def test_missing_or_garbled_post(tmp_path):
    with pytest.raises(attribution.AttributionError):
        attribution.read_sample(tmp_path / "post.log")
    path = tmp_path / "post.log"
    path.write_text(POST.format(offset="nan", iip2=28.5))
    with pytest.raises(attribution.AttributionError):
        attribution.read_sample(path)
    path.write_text("if_offset_mv = 3.0\n")
    with pytest.raises(attribution.AttributionError):
        attribution.read_sample(path)


def test_summary_known_answer():
    figures = attribution.summary([sample(3.0, core=1.0), sample(-4.0, core=-1.0)])
    assert figures["if_offset_rms_mv"] == pytest.approx(math.sqrt(12.5))
    assert figures["core_offset_rms_mv"] == pytest.approx(1.0)
    assert figures["if_offset_worst_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    samples = [sample(-20.0, iip2=21.0, rejection=35.0), sample(5.0, iip2=26.0, rejection=31.0)][::order]
    figures = attribution.summary(samples)
    assert figures["iip2_worst_dbm"] == 21.0
    assert figures["rejection_worst_db"] == 31.0
    assert figures["if_offset_worst_mv"] == 20.0


def test_no_samples():
    with pytest.raises(attribution.AttributionError):
        attribution.summary([])
