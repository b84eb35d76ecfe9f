"""Figures of the I/Q pair's fundamental-LO bench, per channel and for the channel with the lower rejection."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from meas import rawfile  # noqa: E402
from fundamental_post import FUNDAMENTAL_IF, FUNDAMENTAL_RF, WANTED_IF, WANTED_RF  # noqa: E402
from mixer_iq_post import CHANNELS  # noqa: E402
from mixer_post import conversion_gain_db  # noqa: E402


def main():
    plot = rawfile.read_one(Path(os.environ["SIGNOFF_DIR"]) / "fundamental.raw", "tran")
    wanted, fundamental = {}, {}
    for channel, pins in CHANNELS.items():
        wanted[channel], _ = conversion_gain_db(plot, WANTED_RF, WANTED_IF, pins)
        fundamental[channel], _ = conversion_gain_db(plot, FUNDAMENTAL_RF, FUNDAMENTAL_IF, pins)
    rejection = {channel: wanted[channel] - fundamental[channel] for channel in CHANNELS}

    # the channel with the lower rejection, whatever its gain
    worse = min(rejection, key=rejection.get)
    print(f"cg_db = {wanted[worse]:.4f}")
    print(f"fundamental_cg_db = {fundamental[worse]:.4f}")
    print(f"rejection_db = {rejection[worse]:.4f}")
    print(f"# lower rejection in channel {worse.upper()}")

    for channel in CHANNELS:
        print(f"cg_{channel}_db = {wanted[channel]:.4f}")
    for channel in CHANNELS:
        print(f"rejection_{channel}_db = {rejection[channel]:.4f}")


if __name__ == "__main__":
    main()
