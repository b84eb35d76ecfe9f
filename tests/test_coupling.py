from pathlib import Path

import pytest

from meas import coupling, netlist

CASES = Path(__file__).parent / "cases" / "coupling"


def femto(rows):
    return [(net, round(plus * 1e15, 6), round(minus * 1e15, 6)) for net, plus, minus in rows]


def test_couplings_summed_and_ranked():
    between, totals = coupling.coupling_matrix(netlist.capacitors(CASES / "pairs.spice"))
    nets = set(totals)
    assert coupling.find_pairs(nets) == [("a_p", "a_n"), ("b_p", "b_n")]

    # w leans to a_n by 3.0 fF and z to a_p by 1.5 fF: w first, whatever the sign
    assert femto(coupling.imbalance(between, nets, "a_p", "a_n")) == [
        ("w", 0.2, 3.2), ("z", 2.0, 0.5), ("b_n", 0.3, 0.0), ("b_p", 0.3, 0.0), ("vss", 10.0, 10.0)]

    # the same pair named the other way round swaps the columns
    assert femto(coupling.imbalance(between, nets, "a_n", "a_p"))[:2] == [("w", 3.2, 0.2), ("z", 0.5, 2.0)]

    # a_p leans to b_p and b_n equally, z too
    assert femto(coupling.imbalance(between, nets, "b_p", "b_n")) == [("a_p", 0.3, 0.3), ("z", 1.0, 1.0)]

    # totals leave out the capacitor from z to itself
    assert round(totals["a_p"] * 1e15, 6) == 16.8
    assert round(totals["a_n"] * 1e15, 6) == 17.7
    assert round(totals["z"] * 1e15, 6) == 4.5


def test_report_lines():
    lines = coupling.report(netlist.capacitors(CASES / "pairs.spice"), top=2)
    assert lines[0] == "a_p / a_n: total 16.80 / 17.70 fF, between them 4.00 fF"
    assert lines[2].split() == ["w", "0.200", "3.200", "-3.000"]
    assert lines[3].split() == ["z", "2.000", "0.500", "1.500"]
    assert lines[4] == ""
    assert lines[5].startswith("b_p / b_n: total 1.30 / 1.30 fF")


def test_command_line(capsys):
    assert coupling.main([str(CASES / "pairs.spice"), "--pair", "b_p", "b_n", "--top", "1"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("b_p / b_n")
    assert out[2].split() == ["a_p", "0.300", "0.300", "0.000"]
    assert len(out) == 3


@pytest.mark.parametrize("name, message", [
    ("missing_value.spice", "capacitor cw1 is not 'name node node value'"),
    ("bad_value.spice", "capacitor cw1: not a number: '1.2.3f'"),
    ("two_cells.spice", "capacitors in several subcircuits"),
])
def test_garbled_netlists_fail(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        coupling.report(netlist.capacitors(CASES / name))


def test_cell_named_where_there_are_several():
    rows = netlist.capacitors(CASES / "two_cells.spice", cell="two")
    assert [(a, b, round(c * 1e15, 6)) for _, a, b, c in rows] == [("a_p", "z", 5.0), ("a_n", "z", 1.0)]


def test_missing_file_and_no_pairs_fail(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "absent.spice")]) == 1
    assert "no such deck" in capsys.readouterr().err

    with pytest.raises(netlist.NetlistError, match="no differential pair"):
        coupling.report([("c0", "a", "b", 1e-15)])

    with pytest.raises(netlist.NetlistError, match="net c_p has no wire capacitance"):
        coupling.report(netlist.capacitors(CASES / "pairs.spice"), pairs=[("c_p", "c_n")])


@pytest.mark.parametrize("text, value", [
    ("2.3e-18", 2.3e-18), ("1.5f", 1.5e-15), ("1.5fF", 1.5e-15), ("2MEG", 2e6), ("3p", 3e-12), ("-1", -1.0),
])
def test_spice_numbers(text, value):
    assert netlist.spice_number(text) == pytest.approx(value, rel=1e-12)
