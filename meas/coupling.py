"""Unequal wire coupling onto the two nets of each differential pair in an extracted netlist."""

import argparse
import sys
from collections import defaultdict

from meas import netlist

FEMTO = 1e-15


def coupling_matrix(capacitors):
    """Total capacitance between every two nets, keyed both ways, and each net's total."""
    between = defaultdict(float)
    totals = defaultdict(float)
    for _, first, second, farads in capacitors:
        if first == second:
            continue
        between[first, second] += farads
        between[second, first] += farads
        totals[first] += farads
        totals[second] += farads
    return between, totals


def find_pairs(nets):
    """Every NAME_p that has a NAME_n beside it, in name order."""
    return [(net, net[:-2] + "_n") for net in sorted(nets) if net.endswith("_p") and net[:-2] + "_n" in nets]


def imbalance(between, nets, plus, minus):
    """(third net, C to plus, C to minus) for every other net, the largest difference first."""
    rows = []
    for net in nets:
        if net in (plus, minus):
            continue
        to_plus, to_minus = between.get((net, plus), 0.0), between.get((net, minus), 0.0)
        if to_plus or to_minus:
            rows.append((net, to_plus, to_minus))
    rows.sort(key=lambda row: (-abs(row[1] - row[2]), row[0]))
    return rows


def report(capacitors, pairs=None, top=6):
    between, totals = coupling_matrix(capacitors)
    nets = set(totals)
    pairs = pairs or find_pairs(nets)
    if not pairs:
        raise netlist.NetlistError("no differential pair (NAME_p beside NAME_n) among the nets")

    lines = []
    for plus, minus in pairs:
        for net in (plus, minus):
            if net not in nets:
                raise netlist.NetlistError(f"net {net} has no wire capacitance in the netlist")
        rows = imbalance(between, nets, plus, minus)
        lines.append(f"{plus} / {minus}: total {totals[plus] / FEMTO:.2f} / {totals[minus] / FEMTO:.2f} fF, "
                     f"between them {between.get((plus, minus), 0.0) / FEMTO:.2f} fF")
        lines.append(f"  {'third net':<16}{'C to p':>9}{'C to n':>9}{'p - n':>9}  (fF)")
        for net, to_plus, to_minus in rows[:top] if top else rows:
            lines.append(f"  {net:<16}{to_plus / FEMTO:9.3f}{to_minus / FEMTO:9.3f}{(to_plus - to_minus) / FEMTO:9.3f}")
        lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted SPICE netlist, such as build/extracted/core.spice")
    parser.add_argument("--cell", help="subcircuit to read, where the file holds capacitors in several")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("P", "N"),
                        help="a pair of nets to compare (default: every NAME_p with its NAME_n)")
    parser.add_argument("--top", type=int, default=6, help="third nets listed per pair, 0 for all")
    args = parser.parse_args(argv)

    try:
        capacitors = netlist.capacitors(args.netlist, args.cell)
        pairs = [(plus.lower(), minus.lower()) for plus, minus in args.pair] if args.pair else None
        lines = report(capacitors, pairs, args.top)
    except netlist.NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
