"""CMFB bench: the IF amplifier's common-mode loop gain by Tian's method, and its phase margin.

The cells hold no probe. This bench writes, in its run folder, a copy of the corner's netlist in which
the named IF amplifier cell has its gate line cut by a 0 V source Vloop: the collector of the error
amplifier's output unit and the drain of its PMOS mirror on one side, the load PMOS gates and the
Miller capacitors on the other. It then completes the deck template with that copy, runs ngspice and
reads the margins with meas.loopgain."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import loopgain, netlist, spicerun  # noqa: E402

GATE, DRIVE, PROBE = "gate", "cmfb_out", "Vloop"
FIGURES = ("cmfb_vcm_error_mv",)


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def write_probed_cells(folder, source, cell):
    text, moved, staying = netlist.break_net(Path(source).read_text(), cell, GATE, DRIVE, PROBE)
    head = (f"* written by benches/cmfb.py from {Path(source).name}: subckt {cell} with its gate line cut by the\n"
            f"* 0 V probe {PROBE}, {', '.join(moved)} on {DRIVE}, {len(staying)} loads on {GATE}\n")
    (folder / "cells_probed.spice").write_text(head + text)
    return moved


def write_deck(folder, template, header):
    title, _, body = (ROOT / template).read_text().partition("\n")
    title += f" (written by benches/cmfb.py from {template})"
    includes = [f".include {header}", ".include cells_probed.spice"]
    (folder / "cmfb.sp").write_text("\n".join([title, *includes, body]))


def printed(log, name):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if len(values) != 1:
        raise BenchError(f"cmfb.log prints {name} {len(values)} times, not once")
    return float(values[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", required=True, help="deck template, from the project's root")
    parser.add_argument("--cell", required=True, help="IF amplifier subckt whose loop the probe cuts")
    parser.add_argument("--case", nargs=3, action="append", required=True, metavar=("NAME", "VINJ_RAW", "IINJ_RAW"),
                        help="one load case for meas.loopgain")
    args = parser.parse_args(argv)

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    spicerun.write_spiceinit(folder, "benches/cmfb.py", ROOT)
    moved = write_probed_cells(folder, env["SIGNOFF_NETLIST"], args.cell)
    print(f"# {PROBE} cuts {args.cell}.{GATE} from {', '.join(moved)}")
    write_deck(folder, args.deck, env["SIGNOFF_HEADER"])
    log = spicerun.simulate(folder, "cmfb", "benches/cmfb.py")
    for name in FIGURES:
        print(f"{name} = {printed(log, name):.6g}")
    cases = [word for case in args.case for word in ("--case", *case)]
    return loopgain.main(["--node", "loop_v", "--current", "loop_i", "--prefix", "cmfb", "--dir", str(folder), *cases])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, netlist.NetlistError, spicerun.SpiceRunError, OSError, ValueError) as error:
        print(f"cmfb bench failed: {error}", file=sys.stderr)
        sys.exit(1)
