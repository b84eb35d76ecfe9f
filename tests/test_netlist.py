from pathlib import Path

import pytest

from meas import netlist

CASES = Path(__file__).parent / "cases" / "netlist"
DECK = CASES / "deck" / "run.sp"
ROOT = CASES / "root"


def test_hierarchy_flattens_to_ngspice_names():
    found = netlist.flatten(DECK, "npn13G2", root=ROOT)
    assert [(i.path, i.nodes) for i in found] == [
        ("xdut.xcore.xqi.xqa1", ("xdut.mid", "rf", "xdut.xcore.tail", "0")),
        ("xdut.xcore.xqi.xqa2", ("xdut.xcore.xqi.inner", "rf", "xdut.xcore.tail", "0")),
        ("xdut.xcore.xq5_1", ("xdut.xcore.tail", "xdut.xcore.bias", "0", "0")),
        ("xdut.xcore.xq5_2", ("xdut.xcore.tail", "xdut.xcore.bias", "0", "0")),
        ("xq0", ("vdd", "rf", "0", "0")),
    ]
    assert {i.cell for i in found} == {"npn13g2"}


def test_other_leaf_and_case():
    found = netlist.flatten(DECK, "RPPD", root=ROOT)
    assert [(i.path, i.nodes) for i in found] == [
        ("xdut.xcore.xqi.xr1", ("xdut.mid", "xdut.xcore.xqi.inner", "0")),
        ("xdut.xcore.xrb", ("vdd", "xdut.xcore.bias", "0")),
    ]


def test_globals_and_comments(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(
        "* title line XQ9 a b c d npn13G2\n"
        ".global sub\n"
        ".subckt cell_t a params: gain=1\n"
        "* XQ8 a b c d npn13G2\n"
        "XQ1 a x SUB sub npn13G2 Nx=1 $ unit\n"
        ".ends\n"
        "x1\n+ top cell_t ; comment\n"
        ".end\n"
        "XQ7 a b c d npn13G2\n")
    found = netlist.flatten(deck)
    assert [(i.path, i.nodes) for i in found] == [("x1.xq1", ("top", "x1.x", "sub", "sub"))]


def test_includes_need_root():
    with pytest.raises(netlist.NetlistError, match="core.spice not found"):
        netlist.flatten(DECK)


@pytest.mark.parametrize("name, message", [
    ("unknown.sp", "x1.xu1 of unknown subcircuit mystery_t"),
    ("ports.sp", "x1 of cell_t has 2 nodes, the subcircuit has 3 ports"),
    ("leaf_pins.sp", "xq1 of npn13g2 has 3 nodes"),
    ("no_ends.sp", "has no .ends"),
    ("missing_include.sp", "no_such_cells.spice not found"),
    ("other_lib.sp", "only .lib lines into the PDK"),
])
def test_bad_decks_fail(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.flatten(CASES / "bad" / name)


def test_missing_empty_and_garbled_decks_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such deck"):
        netlist.flatten(tmp_path / "absent.sp")

    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(netlist.NetlistError, match="empty deck"):
        netlist.flatten(empty)

    binary = tmp_path / "binary.sp"
    binary.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(netlist.NetlistError, match="not a text file"):
        netlist.flatten(binary)

    stray = tmp_path / "stray.sp"
    stray.write_text("* title\n.ends\n")
    with pytest.raises(netlist.NetlistError, match=".ends without .subckt"):
        netlist.flatten(stray)

    loop = tmp_path / "loop.sp"
    loop.write_text("* title\n.subckt a_t p\nx1 p a_t\n.ends\nx1 n a_t\n")
    with pytest.raises(netlist.NetlistError, match="calls itself"):
        netlist.flatten(loop)
