"""Figures of the fundamental-LO bench: gain of the wanted 2LO product and of the LO-fundamental product."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from meas import rawfile  # noqa: E402
from mixer_post import conversion_gain_db  # noqa: E402

WANTED_RF, WANTED_IF = 5.22e9, 20e6
FUNDAMENTAL_RF, FUNDAMENTAL_IF = 2.63e9, 30e6


def main():
    plot = rawfile.read_one(Path(os.environ["SIGNOFF_DIR"]) / "fundamental.raw", "tran")
    wanted, _ = conversion_gain_db(plot, WANTED_RF, WANTED_IF)
    fundamental, _ = conversion_gain_db(plot, FUNDAMENTAL_RF, FUNDAMENTAL_IF)
    print(f"cg_db = {wanted:.4f}")
    print(f"fundamental_cg_db = {fundamental:.4f}")
    print(f"rejection_db = {wanted - fundamental:.4f}")


if __name__ == "__main__":
    main()
