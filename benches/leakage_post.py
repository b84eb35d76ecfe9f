"""Figures of the leakage bench: 2LO power into the RF generator, LO and 2LO power into the IF load, and the ripple along its path."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rawfile, tones  # noqa: E402

START, STOP = 20e-9, 120e-9
LO, LO2 = 2.6e9, 5.2e9
SOURCE_OHMS, LOAD_OHMS = 50.0, 2000.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    plot = rawfile.read_one(folder / "leakage.raw", "tran")
    time = plot["time"]

    # the generator is off, so its 50 Ohm sees exactly the pin voltage
    across_source = plot["v(rf)"] - plot["v(xrf.emf)"]
    leak = tones.phasor(time, across_source, LO2, START, STOP)
    print(f"p2lo_dbm = {tones.dbm(leak, SOURCE_OHMS):.3f}")
    # The LO fundamental into the generator is not printed. It sits near -110 dBm, where the
    # bench's 4 ps step moves it by several dB.

    # LO feedthrough to the IF pins, as power in the differential load
    output = plot["v(if_p)"] - plot["v(if_n)"]
    print(f"lo_if_dbm = {tones.dbm(tones.phasor(time, output, LO, START, STOP), LOAD_OHMS):.3f}")
    print(f"lo2_if_dbm = {tones.dbm(tones.phasor(time, output, LO2, START, STOP), LOAD_OHMS):.3f}")

    for label, node in (("tail_p", "xdut.xcore.tail_p"), ("tail_n", "xdut.xcore.tail_n"),
                        ("rf_in", "xdut.xcore.xmm_x"), ("rf", "rf")):
        amplitude = abs(tones.phasor(time, plot[f"v({node})"], LO2, START, STOP))
        print(f"# 5.2 GHz at {label} ({node}): {1e3 * amplitude:.4f} mV peak")


if __name__ == "__main__":
    main()
