"""Figures of the mixer bench: conversion gain, IF offset, Vce extremes, LO drive and supply power."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rawfile, tones, vce  # noqa: E402

START, STOP = 20e-9, 120e-9
RF, LO, IF = 5.22e9, 2.6e9, 20e6
SOURCE_OHMS, LOAD_OHMS = 50.0, 2000.0
IF_PINS = ("if_p", "if_n")
LO_LINES = {"i": ("xdut.lo_i_p", "xdut.lo_i_n"), "q": ("xdut.lo_q_p", "xdut.lo_q_n")}


def differential(plot, pins):
    plus, minus = pins
    return plot[f"v({plus})"] - plot[f"v({minus})"]


def if_phasor(plot, intermediate=IF, pins=IF_PINS):
    return tones.phasor(plot["time"], differential(plot, pins), intermediate, START, STOP)


def conversion_gain_db(plot, rf=RF, intermediate=IF, pins=IF_PINS):
    """Transducer gain: IF power in the load over the power available from the RF generator."""
    if_amplitude = abs(if_phasor(plot, intermediate, pins))
    emf_amplitude = abs(tones.phasor(plot["time"], plot["v(xrf.emf)"], rf, START, STOP))
    if emf_amplitude == 0:
        raise ValueError("the RF generator is off")
    if if_amplitude == 0:
        raise ValueError("no IF tone")
    power_ratio = (if_amplitude ** 2 / (2 * LOAD_OHMS)) / (emf_amplitude ** 2 / (8 * SOURCE_OHMS))
    return 10 * math.log10(power_ratio), if_amplitude


def if_offset_mv(plot, pins=IF_PINS):
    """Mean differential IF voltage across the load with the LO running."""
    return 1e3 * tones.mean(plot["time"], differential(plot, pins), START, STOP)


def lo_amplitudes_mv(plot, lines=LO_LINES):
    time = plot["time"]
    return {quad: 1e3 * abs(tones.phasor(time, differential(plot, pins), LO, START, STOP))
            for quad, pins in lines.items()}


def supply_current_ma(plot):
    # the vdd source's branch current is negative while it delivers power
    return -1e3 * tones.mean(plot["time"], plot["i(vdd)"], START, STOP)


def pin_voltages(plot, pins=IF_PINS):
    """Mean DC voltages at the iref pin, the IF common mode and the internal vcm_ref."""
    time = plot["time"]
    plus, minus = pins
    common = 0.5 * (plot[f"v({plus})"] + plot[f"v({minus})"])
    return {"iref_v": tones.mean(time, plot["v(iref)"], START, STOP),
            "if_cm_v": tones.mean(time, common, START, STOP),
            "vcm_ref_v": tones.mean(time, plot["v(xdut.vcm_ref)"], START, STOP)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.read_one(folder / "mixer.raw", "tran")

    gain, if_amplitude = conversion_gain_db(plot)
    print(f"cg_db = {gain:.4f}")
    print(f"if_amplitude_mv = {1e3 * if_amplitude:.4f}")

    offset = if_offset_mv(plot)
    print(f"if_offset_mv = {offset:.4f}")
    print(f"if_offset_abs_mv = {abs(offset):.4f}")

    lo = lo_amplitudes_mv(plot)
    print(f"lo_min_mv = {min(lo.values()):.3f}")
    print(f"# LO peak at the bottom quad (I) {lo['i']:.2f} mV, top quad (Q) {lo['q']:.2f} mV")

    current = supply_current_ma(plot)
    print(f"supply_ma = {current:.4f}")
    print(f"power_mw = {vdd * current:.4f}")
    for name, value in pin_voltages(plot).items():
        print(f"{name} = {value:.4f}")

    instances = vce.devices(folder / "run.sp", Path.cwd())
    print(f"# {len(instances)} npn13G2 devices in the Vce figures")
    for line in vce.report(vce.extremes(plot, instances, START, STOP)):
        print(line)


if __name__ == "__main__":
    main()
