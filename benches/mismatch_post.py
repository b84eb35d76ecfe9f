"""Figures of the mismatch bench: IIP2, LO-fundamental rejection and the IF offset with its split by block."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from meas import modelfit, rawfile, tones  # noqa: E402
from mixer_post import START, STOP, conversion_gain_db, lo_amplitudes_mv  # noqa: E402

WANTED = ((5.23e9, 30e6), (5.25e9, 50e6))
FUNDAMENTAL = (2.64e9, 40e6)
IM2 = 20e6


def differential(plot, plus, minus):
    return plot[f"v({plus})"] - plot[f"v({minus})"]


def figures(plot):
    time = plot["time"]
    output = differential(plot, "if_p", "if_n")
    core = differential(plot, "xdut.core_p", "xdut.core_n")
    result = {}

    # wanted 2LO conversion of both tones, and the 2.64 GHz tone through the LO fundamental
    wanted = [conversion_gain_db(plot, rf, intermediate)[0] for rf, intermediate in WANTED]
    fundamental, _ = conversion_gain_db(plot, *FUNDAMENTAL)
    result["cg_30_db"], result["cg_50_db"] = wanted
    result["fundamental_cg_db"] = fundamental
    result["rejection_db"] = sum(wanted) / len(wanted) - fundamental

    # IIP2 from the 20 MHz beat, referred to the power available in each tone
    emf = [abs(tones.phasor(time, plot["v(xrf.emf)"], rf, START, STOP)) for rf, _ in WANTED]
    level = sum(modelfit.available_dbm(peak) for peak in emf) / len(emf)
    ifs = [tones.phasor(time, output, intermediate, START, STOP) for _, intermediate in WANTED]
    beat = tones.phasor(time, output, IM2, START, STOP)
    result["input_dbm"] = level
    result["im2_dbm"] = tones.dbm(beat, modelfit.LOAD_OHMS)
    result["iip2_dbm"] = modelfit.iip2_dbm(level, ifs, beat)

    # offset at the IF pins and at the core's outputs; the IF chain's own share is what the
    # core's offset, carried at the chain's gain, leaves of it. The gain is taken at 30 MHz with
    # the sign of its real part, a few percent above its DC value.
    if_offset = tones.mean(time, output, START, STOP)
    core_offset = tones.mean(time, core, START, STOP)
    ratio = ifs[0] / tones.phasor(time, core, WANTED[0][1], START, STOP)
    chain_gain = math.copysign(abs(ratio), ratio.real)
    result["if_offset_mv"] = 1e3 * if_offset
    result["if_offset_abs_mv"] = 1e3 * abs(if_offset)
    result["core_offset_mv"] = 1e3 * core_offset
    result["chain_gain"] = chain_gain
    result["chain_offset_mv"] = 1e3 * (if_offset - chain_gain * core_offset)

    # m = (2 / pi) d / A, so the LO at each quad's bases is printed beside the figures it sets
    lo = lo_amplitudes_mv(plot)
    result["lo_i_mv"], result["lo_q_mv"] = lo["i"], lo["q"]
    return result


def main():
    plot = rawfile.read_one(Path(os.environ["SIGNOFF_DIR"]) / "mismatch.raw", "tran")
    for name, value in figures(plot).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
