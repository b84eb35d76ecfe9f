"""Collector-emitter voltage extremes of every npn13G2 in a deck, from an ngspice transient."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas import netlist, rawfile

PROJECT_ROOT = Path(__file__).resolve().parents[1]
DEVICE = "npn13G2"
COLLECTOR, EMITTER = 0, 2


class VceError(ValueError):
    pass


@dataclass
class Extremes:
    """Highest and lowest Vce with their devices, and (low, high) per device group."""
    max_v: float
    max_device: str
    min_v: float
    min_device: str
    groups: dict


def group_of(path):
    """Device group of an instance path: the last element without a trailing _<digits> unit index."""
    head, dot, last = path.rpartition(".")
    return head + dot + re.sub(r"_\d+$", "", last)


def devices(deck, root=PROJECT_ROOT):
    """Every npn13G2 instance of a deck, or VceError if there is none."""
    found = netlist.flatten(deck, DEVICE, root)
    if not found:
        raise VceError(f"{deck}: no {DEVICE} instance found")
    return found


def save_lines(instances, per_line=8):
    """Lines of '.save v(node) ...' for the collector and emitter nodes of the instances."""
    nodes = []
    for instance in instances:
        for node in (instance.nodes[COLLECTOR], instance.nodes[EMITTER]):
            if node != "0" and node not in nodes:
                nodes.append(node)
    return [".save " + " ".join(f"v({node})" for node in nodes[i:i + per_line])
            for i in range(0, len(nodes), per_line)]


def _voltage(plot, node, count):
    if node == "0":
        return np.zeros(count)
    name = f"v({node})"
    if name in plot:
        return np.real(plot[name])
    if node in plot:
        return np.real(plot[node])
    raise VceError(f"node {node} is not in the raw file (add '.save v({node})' to the deck)")


def extremes(plot, instances, start, stop):
    """Vce = v(c) - v(e) of every instance over [start, stop], with the extremes and group ranges."""
    if not instances:
        raise VceError("no devices to measure")
    if "time" not in plot:
        raise VceError(f"plot {plot.name!r} is not a transient")
    time = np.real(plot["time"])
    if not stop > start:
        raise VceError(f"empty window [{start}, {stop}]")
    slack = 1e-9 * (stop - start)
    if time.size < 2 or time[0] > start + slack or time[-1] < stop - slack:
        raise VceError(f"transient does not cover {start:.6g} to {stop:.6g} s")

    inside = (time > start) & (time < stop)
    best_max = (-np.inf, None)
    best_min = (np.inf, None)
    groups = {}
    for instance in instances:
        vce = (_voltage(plot, instance.nodes[COLLECTOR], time.size)
               - _voltage(plot, instance.nodes[EMITTER], time.size))
        if not np.all(np.isfinite(vce)):
            raise VceError(f"{instance.path}: Vce holds nan or inf")

        # Interpolate at the window edges, which rarely fall on a time point
        window = np.concatenate((np.interp([start, stop], time, vce), vce[inside]))
        high, low = float(window.max()), float(window.min())
        if high > best_max[0]:
            best_max = (high, instance.path)
        if low < best_min[0]:
            best_min = (low, instance.path)
        group = group_of(instance.path)
        if group in groups:
            low = min(low, groups[group][0])
            high = max(high, groups[group][1])
        groups[group] = (low, high)

    return Extremes(best_max[0], best_max[1], best_min[0], best_min[1], groups)


def report(result):
    """Figure lines and '#' comment lines for a bench log."""
    lines = [
        f"vce_max_v = {result.max_v:.6g}",
        f"vce_min_v = {result.min_v:.6g}",
        f"# vce_max_v at {result.max_device}",
        f"# vce_min_v at {result.min_device}",
        "# group  vce_low_v  vce_high_v",
    ]
    for group in sorted(result.groups):
        low, high = result.groups[group]
        lines.append(f"# {group}  {low:.4f}  {high:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.vce",
        description="Vce extremes of every npn13G2 of a deck, or its .save list with --save.")
    parser.add_argument("paths", nargs="+", metavar="RAWFILE DECK",
                        help="raw file and deck, or only the deck with --save")
    parser.add_argument("--root", default=str(PROJECT_ROOT), help="folder for includes not beside the deck")
    parser.add_argument("--start", type=float, default=20e-9)
    parser.add_argument("--stop", type=float, default=120e-9)
    parser.add_argument("--plot", default="tran", help="plot name prefix in the raw file")
    parser.add_argument("--save", action="store_true", help="print .save lines for the deck's npn13G2 nodes")
    args = parser.parse_args(argv)

    try:
        if args.save:
            if len(args.paths) != 1:
                parser.error("--save takes the deck only")
            print("\n".join(save_lines(devices(args.paths[0], args.root))))
            return 0
        if len(args.paths) != 2:
            parser.error("give RAWFILE and DECK")
        raw, deck = args.paths
        plot = rawfile.read_one(raw, args.plot)
        result = extremes(plot, devices(deck, args.root), args.start, args.stop)
    except (netlist.NetlistError, rawfile.RawError, VceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
