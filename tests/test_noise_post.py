import importlib.util
from pathlib import Path

import pytest

from meas import noise

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "noise"


@pytest.fixture(scope="module")
def post():
    spec = importlib.util.spec_from_file_location("noise_post", ROOT / "benches" / "noise_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_flat_core_stage_by_micromixer_nets(post):
    stage = post.rf_stage(CASES / "stage_flat.sp", ROOT)
    assert stage == ["xdut.xcore.xmm_xq1_1", "xdut.xcore.x20", "xdut.xcore.x3", "xrf.rshunt"]


def test_hierarchical_core_stage(post):
    stage = post.rf_stage(CASES / "stage_hierarchy.sp", ROOT)
    assert stage == ["xdut.xcore.xmm.xq1_1", "xdut.xcore.xmm.xre1_1", "xrf.rshunt"]


def test_no_micromixer_fails(post):
    with pytest.raises(noise.NoiseError, match="no micromixer device"):
        post.rf_stage(CASES / "stage_none.sp", ROOT)
