"""The IP holds no ideal element: no source, switch or code model in any cell netlist that make netlists
writes, nor in the SPICE of spice/ that composes them."""

import re
from pathlib import Path

import pytest

from meas import netlist

ROOT = Path(__file__).resolve().parents[1]


def _cells():
    match = re.search(r"^CELLS\s*:=(.*)$", (ROOT / "Makefile").read_text(), re.M)
    if match is None or not match.group(1).split():
        raise RuntimeError("the Makefile has no CELLS line")
    return match.group(1).split()


NETLISTS = ([ROOT / "build" / "xschem" / f"{cell}.spice" for cell in _cells()]
            + [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ("core", "core_iq")]
            + sorted((ROOT / "spice").glob("*.spice")))


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: str(path.relative_to(ROOT)))
def test_no_ideal_element(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; make netlists writes it")
    assert netlist.ideal_elements(path) == []
