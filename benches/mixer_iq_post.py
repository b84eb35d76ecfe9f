"""Figures of the I/Q pair's mixer bench: the worse channel's mixer figures, each channel's gain and the I/Q balance."""

import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from meas import rawfile, vce  # noqa: E402
from mixer_post import (START, STOP, conversion_gain_db, if_offset_mv, if_phasor,  # noqa: E402
                        lo_amplitudes_mv, pin_voltages, supply_current_ma)

CHANNELS = {"i": ("if_i_p", "if_i_n"), "q": ("if_q_p", "if_q_n")}
QUADS = {
    "ib": ("xdut.lo_ib_p", "xdut.lo_ib_n"),
    "it": ("xdut.lo_it_p", "xdut.lo_it_n"),
    "qb": ("xdut.lo_qb_p", "xdut.lo_qb_n"),
    "qt": ("xdut.lo_qt_p", "xdut.lo_qt_n"),
}
QUAD_NAMES = {"ib": "I bottom", "it": "I top", "qb": "Q bottom", "qt": "Q top"}


def image_rejection_db(ratio, error_deg):
    """Image rejection after an ideal 90 degree IF combination of channels with amplitude ratio and phase error."""
    cross = 2 * ratio * math.cos(math.radians(error_deg))
    return 10 * math.log10((1 + cross + ratio ** 2) / (1 - cross + ratio ** 2))


def quadrature(plot):
    """Q channel's IF tone against the I channel's: gain ratio, phase, its error from +90 and the image rejection."""
    i_tone, q_tone = (if_phasor(plot, pins=pins) for pins in CHANNELS.values())
    ratio = abs(q_tone) / abs(i_tone)
    phase = math.degrees(cmath.phase(q_tone / i_tone))
    return {"gain_ratio_db": 20 * math.log10(ratio),
            "phase_deg": phase,
            "phase_error_deg": phase - 90,
            "image_rejection_db": image_rejection_db(ratio, phase - 90)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.read_one(folder / "mixer.raw", "tran")

    # gain of the lower channel
    gains = {channel: conversion_gain_db(plot, pins=pins) for channel, pins in CHANNELS.items()}
    lower = min(gains, key=lambda channel: gains[channel][0])
    gain, if_amplitude = gains[lower]
    print(f"cg_db = {gain:.4f}")
    print(f"if_amplitude_mv = {1e3 * if_amplitude:.4f}")
    print(f"# lower gain in channel {lower.upper()}")

    # offset of the channel further from zero
    offsets = {channel: if_offset_mv(plot, pins) for channel, pins in CHANNELS.items()}
    larger = max(offsets, key=lambda channel: abs(offsets[channel]))
    print(f"if_offset_mv = {offsets[larger]:.4f}")
    print(f"if_offset_abs_mv = {abs(offsets[larger]):.4f}")
    print(f"# larger offset in channel {larger.upper()}")

    lo = lo_amplitudes_mv(plot, QUADS)
    print(f"lo_min_mv = {min(lo.values()):.3f}")
    print("# LO peak at the quads " + ", ".join(f"{QUAD_NAMES[quad]} {lo[quad]:.2f} mV" for quad in QUADS))

    current = supply_current_ma(plot)
    print(f"supply_ma = {current:.4f}")
    print(f"power_mw = {vdd * current:.4f}")

    # IF common mode of the channel further from vcm_ref
    voltages = {channel: pin_voltages(plot, pins) for channel, pins in CHANNELS.items()}
    reference = voltages["i"]["vcm_ref_v"]
    further = max(voltages, key=lambda channel: abs(voltages[channel]["if_cm_v"] - reference))
    for name, value in voltages[further].items():
        print(f"{name} = {value:.4f}")
    print(f"# IF common mode further from vcm_ref in channel {further.upper()}")

    instances = vce.devices(folder / "run.sp", Path.cwd())
    print(f"# {len(instances)} npn13G2 devices in the Vce figures")
    for line in vce.report(vce.extremes(plot, instances, START, STOP)):
        print(line)

    for channel in CHANNELS:
        print(f"cg_{channel}_db = {gains[channel][0]:.4f}")
    for channel in CHANNELS:
        print(f"if_offset_{channel}_mv = {offsets[channel]:.4f}")

    balance = quadrature(plot)
    for name, value in balance.items():
        print(f"{name} = {value:.4f}")
    phase = balance["phase_deg"]
    if phase >= 0:
        print(f"# Q leads I by {phase:.2f} deg, as it should with the RF above 2 f_lo")
    else:
        print(f"# Q lags I by {-phase:.2f} deg, as swapped LO lines would give")


if __name__ == "__main__":
    main()
