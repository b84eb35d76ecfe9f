"""Loop gain by Tian's method from two ngspice .ac runs, and its phase margin."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from meas import rawfile


class LoopGainError(ValueError):
    pass


def tian(v_vinj, i_vinj, v_iinj, i_iinj):
    """Loop gain, positive at low frequency for negative feedback.

    The 0 V probe's positive node is the loop's load side. v is that node's voltage, i is ngspice's
    i(vprobe) and the shunt current source injects into the same node. The first run drives the probe
    with AC 1, the second the current source.
    """
    d = 2 * (i_vinj * v_iinj - v_vinj * i_iinj) + v_vinj + i_iinj
    with np.errstate(divide="ignore", invalid="ignore"):
        return d / (1 - d)


def _vector(plot, name, path):
    # ngspice writes a let vector of a voltage or current as v(name) or i(name)
    for candidate in (name, f"v({name})", f"i({name})"):
        if candidate in plot:
            return np.asarray(plot[candidate])
    available = ", ".join(plot.names)
    raise LoopGainError(f"{path}: no vector {name!r} (has {available})")


def read_runs(vinj_path, iinj_path, node, current):
    """Return frequency and complex loop gain from the two raw files."""
    runs = []
    for path in (vinj_path, iinj_path):
        try:
            plot = rawfile.read_one(path)
        except rawfile.RawError as error:
            raise LoopGainError(str(error)) from None
        freq = np.asarray(plot.scale, dtype=float)
        if plot.names[0] != "frequency" or not np.iscomplexobj(plot.data[plot.names[1]]):
            raise LoopGainError(f"{path}: not a complex .ac plot (scale {plot.names[0]!r})")
        if len(freq) < 2:
            raise LoopGainError(f"{path}: only {len(freq)} frequency point(s)")
        runs.append((freq, _vector(plot, node, path), _vector(plot, current, path)))

    (freq, v_vinj, i_vinj), (freq_i, v_iinj, i_iinj) = runs
    if len(freq) != len(freq_i) or not np.allclose(freq, freq_i, rtol=1e-9):
        raise LoopGainError(f"{vinj_path} and {iinj_path} were swept over different frequencies")

    loop = tian(v_vinj, i_vinj, v_iinj, i_iinj)
    if not np.all(np.isfinite(loop)):
        raise LoopGainError(f"{vinj_path}, {iinj_path}: loop gain is not finite (are both injections on?)")
    return freq, loop


def _phase_deg(loop):
    # Start the unwrapped phase in (-270, 90] so that positive feedback at DC reads -180
    # and can never pass as a large margin.
    phase = np.unwrap(np.angle(loop))
    start = np.angle(loop[0])
    if start > np.pi / 2:
        start -= 2 * np.pi
    phase += start - phase[0]
    return np.degrees(phase)


def margins(freq, loop):
    """Phase margin at the worst 0 dB crossing, that crossing's frequency and the DC loop gain."""
    freq = np.asarray(freq, dtype=float)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = _phase_deg(loop)

    above = gain_db >= 0
    edges = np.nonzero(above[:-1] != above[1:])[0]
    if len(edges) == 0:
        raise LoopGainError(
            f"loop gain never crosses 0 dB from {freq[0]:.3g} to {freq[-1]:.3g} Hz "
            f"({gain_db.min():.1f} to {gain_db.max():.1f} dB)")

    crossings = []
    for k in edges:
        fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        log_f = np.log10(freq[k]) + fraction * (np.log10(freq[k + 1]) - np.log10(freq[k]))
        phase_c = phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append((180 + phase_c, 10 ** log_f))
    margin, crossover = min(crossings)

    return {
        "phase_margin_deg": margin,
        "crossover_hz": crossover,
        "dc_gain_db": gain_db[0],
        "positive_feedback": bool(loop[0].real < 0),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.loopgain",
                                     description="Phase margin by Tian's method from two .ac raw files.")
    parser.add_argument("--node", required=True, help="voltage vector at the probe's positive node, e.g. v(xdut.gate)")
    parser.add_argument("--current", required=True, help="probe current vector, e.g. i(v.xdut.vloop)")
    parser.add_argument("--case", nargs=3, action="append", required=True,
                        metavar=("NAME", "VINJ_RAW", "IINJ_RAW"),
                        help="one load case: its name, then the voltage- and current-injection raw files")
    parser.add_argument("--prefix", default="loop", help="prefix of the crossover and DC gain figures")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder of the raw files (default $SIGNOFF_DIR or the current folder)")
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    results = []
    try:
        for name, vinj, iinj in args.case:
            freq, loop = read_runs(folder / vinj, folder / iinj, args.node.lower(), args.current.lower())
            results.append((name, margins(freq, loop)))
    except LoopGainError as error:
        print(f"loopgain: error: {error}", file=sys.stderr)
        return 1

    for name, result in results:
        if result["positive_feedback"]:
            print(f"loopgain: {name}: loop gain is negative at DC, the loop is positive feedback", file=sys.stderr)
        print(f"phase_margin_{name}_deg = {result['phase_margin_deg']:.2f}")
        print(f"{args.prefix}_crossover_{name}_mhz = {result['crossover_hz'] / 1e6:.4g}")
        print(f"{args.prefix}_dc_gain_{name}_db = {result['dc_gain_db']:.2f}")

    worst_name, worst = min(results, key=lambda item: item[1]["phase_margin_deg"])
    print(f"phase_margin_deg = {worst['phase_margin_deg']:.2f}")
    print(f"{args.prefix}_crossover_mhz = {worst['crossover_hz'] / 1e6:.4g}")
    print(f"{args.prefix}_dc_gain_db = {min(r['dc_gain_db'] for _, r in results):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
