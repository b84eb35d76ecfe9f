"""Figures of the leakage bench: 2LO power into the RF generator, LO and 2LO power into the IF load, and the ripple along its path."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rawfile, tones  # noqa: E402

START, STOP = 20e-9, 120e-9
LO, LO2 = 2.6e9, 5.2e9
SOURCE_OHMS, LOAD_OHMS = 50.0, 2000.0


RIPPLE = [("tail_p", "xdut.xcore.tail_p"), ("tail_n", "xdut.xcore.tail_n"), ("rf_in", "xdut.xcore.xmm_x"), ("rf", "rf")]


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", nargs=3, action="append", metavar=("NAME", "PLUS", "MINUS"),
                        help="an IF channel's pins, once for each channel of a pair; the IF figures are then the larger")
    parser.add_argument("--ripple", nargs=2, action="append", metavar=("LABEL", "NODE"),
                        help="a node whose 5.2 GHz ripple goes into the log")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    plot = rawfile.read_one(folder / "leakage.raw", "tran")
    time = plot["time"]

    # the generator is off, so its 50 Ohm sees exactly the pin voltage
    across_source = plot["v(rf)"] - plot["v(xrf.emf)"]
    leak = tones.phasor(time, across_source, LO2, START, STOP)
    print(f"p2lo_dbm = {tones.dbm(leak, SOURCE_OHMS):.3f}")
    # The LO fundamental into the generator is not printed. It sits near -110 dBm, where the
    # bench's step moves it by several dB.

    # LO feedthrough to the IF pins, as power in the differential load
    feedthrough = {}
    for name, plus, minus in args.channel or [("", "if_p", "if_n")]:
        output = plot[f"v({plus})"] - plot[f"v({minus})"]
        feedthrough[name] = {figure: tones.dbm(tones.phasor(time, output, frequency, START, STOP), LOAD_OHMS)
                             for figure, frequency in (("lo_if", LO), ("lo2_if", LO2))}
    for figure in ("lo_if", "lo2_if"):
        if args.channel:
            for name, levels in feedthrough.items():
                print(f"{figure}_{name}_dbm = {levels[figure]:.3f}")
        larger = max(feedthrough, key=lambda name: feedthrough[name][figure])
        print(f"{figure}_dbm = {feedthrough[larger][figure]:.3f}")
        if args.channel:
            print(f"# larger {figure} in channel {larger}")

    for label, node in args.ripple or RIPPLE:
        amplitude = abs(tones.phasor(time, plot[f"v({node})"], LO2, START, STOP))
        print(f"# 5.2 GHz at {label} ({node}): {1e3 * amplitude:.4f} mV peak")


if __name__ == "__main__":
    main()
