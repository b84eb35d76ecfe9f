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


def test_ideal_elements_are_named_with_their_lines(tmp_path):
    deck = tmp_path / "cell.spice"
    deck.write_text(
        "** sch_path: cell.sch\n"
        ".subckt cell_t a b vdd\n"
        "XQ1 a b 0 0 npn13G2 Nx=1\n"
        "R1 a b 1k\n"
        "Vprobe a\n+ b 0\n"
        "* Vcomment a b 0\n"
        "bsrc b 0 v = {1}\n"
        "XC1 a b cap_cmim w=1u l=1u\n"
        "a1 [a] [b] gate\n"
        ".ends\n"
        ".control\nalter @v1[dc] = 1\n.endc\n")
    assert netlist.ideal_elements(deck) == [
        f"{deck}:5: Vprobe", f"{deck}:8: bsrc", f"{deck}:10: a1"]


def test_passive_and_kit_elements_are_not_ideal(tmp_path):
    deck = tmp_path / "cell.spice"
    deck.write_text(".subckt cell_t a b\nXQ1 a b 0 0 npn13G2\nR1 a b 1k\nC1 a b 1p\nL1 a b 1n\nXM1 a b 0 0 sg13_hv_pmos\n.ends\n")
    assert netlist.ideal_elements(deck) == []


def test_ideal_elements_of_missing_empty_and_garbled_files_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.ideal_elements(tmp_path / "absent.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("** sch_path: empty.sch\n.subckt empty_t a\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no elements"):
        netlist.ideal_elements(empty)
    binary = tmp_path / "binary.spice"
    binary.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(netlist.NetlistError, match="not a text file"):
        netlist.ideal_elements(binary)


AMP = """* two cells
.subckt other_t g
XQ9 g g 0 0 npn13G2
.ends
.subckt amp_t in out g vdd vss
XQ1 g in e vss npn13G2 Nx=1
XM1 g mir vdd vdd sg13_hv_pmos w=1u l=1u
XM2 out g vdd vdd sg13_hv_pmos w=1u l=1u
XC1 g out cap_cmim w=1u l=1u
XR1 g vss rppd w=1u l=1u
.ends
"""


def test_break_net_moves_collectors_and_drains_only():
    text, moved, staying = netlist.break_net(AMP, "amp_t", "g", "g_drive", "Vloop")
    assert moved == ["XQ1", "XM1"]
    assert staying == ["XM2", "XC1", "XR1"]
    lines = text.splitlines()
    assert "XQ1 g_drive in e vss npn13G2 Nx=1" in lines
    assert "XM1 g_drive mir vdd vdd sg13_hv_pmos w=1u l=1u" in lines
    assert "XM2 out g vdd vdd sg13_hv_pmos w=1u l=1u" in lines
    # the probe's positive node is the load side, and it closes the subckt
    assert lines[lines.index(".ends", 5) - 1] == "Vloop g g_drive 0"
    # the other cell's port g is left alone
    assert "XQ9 g g 0 0 npn13G2" in lines and text.count("Vloop") == 1


@pytest.mark.parametrize("text, cell, net, message", [
    (AMP, "nocell_t", "g", "no subckt nocell_t"),
    (AMP, "amp_t", "absent", "no collector or drain on net absent"),
    (AMP, "amp_t", "vdd", "no collector or drain on net vdd"),
    (AMP.replace("XC1 g out", "XC1 x out").replace("XM2 out g", "XM2 out x").replace("XR1 g", "XR1 x"),
     "amp_t", "g", "nothing but collectors and drains"),
    (AMP.replace("XR1 g vss", "XR1 g g_drive"), "amp_t", "g", "already has a net g_drive"),
    (AMP.replace("XR1 g vss rppd", "Vloop g vss 0\nXR1 g vss rppd"), "amp_t", "g", "already has an element Vloop"),
    (AMP.replace("XR1 g vss rppd w=1u l=1u", "XR1 g vss rppd\n+ w=1u l=1u"), "amp_t", "g", "continuation lines"),
], ids=["no_cell", "no_net", "no_driver", "no_load", "probe_net_taken", "probe_taken", "continuation"])
def test_break_net_refuses_what_it_cannot_cut(text, cell, net, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.break_net(text, cell, net, "g_drive", "Vloop")
