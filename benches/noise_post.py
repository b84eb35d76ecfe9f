"""DSB noise figure from the noise bench's raw files, an estimate from .noise with the LO frozen."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import netlist, noise, rawfile, tones  # noqa: E402

RF_FREQUENCY = 5.22e9
IF_FREQUENCY = 20e6
WINDOW = (20e-9, 120e-9)
SOURCE = "xrf.rsource"
RS = 50.0

# The shunt inductor's loss sits at the pin with the source, so it counts with the RF stage.
PIN_LOSS = "xrf.rshunt"
DUT = "xdut"

# The extracted core is flat, so the micromixer's devices are found by its inner nets
# (xmm_x, xmm_c2, xmm_e1_1 and so on); on the schematic they sit under xmm itself.
MICROMIXER = ("xdut.xcore.xmm.", "xdut.xcore.xmm_")
NOISY_CELLS = ("npn13G2", "rppd")

# frozen phases must reproduce the transient's LO within this fraction
LO_TOLERANCE = 0.05


def rf_stage(deck, root=None):
    """Instance paths of the RF stage: every noisy micromixer device, and the pin inductor's loss."""
    parsed = netlist.read_deck(deck, root)
    stage = [instance.path for cell in NOISY_CELLS for instance in netlist.flatten(parsed, cell)
             if instance.path.startswith(MICROMIXER) or any(node.startswith(MICROMIXER) for node in instance.nodes)]
    if not stage:
        raise noise.NoiseError(f"{deck}: no micromixer device under {' or '.join(MICROMIXER)}")
    return stage + [PIN_LOSS]


def lo_amplitudes(tran):
    start, stop = WINDOW
    amplitudes = []
    for quad in ("i", "q"):
        difference = tran[f"v(xdut.lo_{quad}_p)"] - tran[f"v(xdut.lo_{quad}_n)"]
        time, samples = tones.resample(tran.scale, difference, start, stop, step=1e-12)
        amplitudes.append((samples.max() - samples.min()) / 2)
    return amplitudes


def check_phases(path, amplitude_i, amplitude_q, count):
    plots = [plot for plot in rawfile.read(path) if plot.name.lower().startswith("operating point")]
    if len(plots) != count:
        raise noise.NoiseError(f"{path}: {len(plots)} frozen operating points for {count} noise runs")
    for index, plot in enumerate(plots):
        theta = 2 * math.pi * index / count
        frozen_i = float((plot["v(xdut.lo_i_p)"] - plot["v(xdut.lo_i_n)"])[0])
        frozen_q = float((plot["v(xdut.lo_q_p)"] - plot["v(xdut.lo_q_n)"])[0])
        for frozen, wanted, amplitude in ((frozen_i, amplitude_i * math.cos(theta), amplitude_i),
                                          (frozen_q, amplitude_q * math.sin(theta), amplitude_q)):
            if abs(frozen - wanted) > LO_TOLERANCE * amplitude:
                raise noise.NoiseError(
                    f"phase {index}: frozen LO {frozen * 1e3:.1f} mV, wanted {wanted * 1e3:.1f} mV")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # conversion gain from the transient
    tran = rawfile.read_one(folder / "noise_tran.raw", "transient")
    start, stop = WINDOW
    v_if = tones.phasor(tran.scale, tran["v(if_p)"] - tran["v(if_n)"], IF_FREQUENCY, start, stop, step=1e-12)
    v_emf = tones.phasor(tran.scale, tran["v(xrf.emf)"], RF_FREQUENCY, start, stop, step=1e-12)
    gain_v = abs(v_if) / abs(v_emf)

    # RF stage at 5.22 GHz
    stage = rf_stage(folder / "run.sp", Path.cwd())
    rf_plots = noise.read_noise_plots(folder / "noise_rf.raw")
    if len(rf_plots) != 1:
        raise noise.NoiseError(f"noise_rf.raw holds {len(rf_plots)} noise plots, not 1")
    rf_powers = noise.group(rf_plots[0])
    f_rf = noise.rf_noise_factor(rf_powers, SOURCE, stage)

    # The simulated source must be the 50 Ohm at the bench temperature, or the sum below is off.
    source_at_emf = rf_powers[SOURCE] / emf_gain_squared(folder / "noise_rf.raw")
    expected = noise.source_density(temp_c, RS)
    if not math.isclose(source_at_emf, expected, rel_tol=0.02):
        raise noise.NoiseError(f"source noise {source_at_emf:.4g} V^2/Hz, 4kTRs is {expected:.4g}")

    # IF side at 20 MHz, averaged over the frozen phases
    phases = [noise.group(densities) for densities in noise.read_noise_plots(folder / "noise_if.raw")]
    amplitude_i, amplitude_q = lo_amplitudes(tran)
    check_phases(folder / "noise_phase.raw", amplitude_i, amplitude_q, len(phases))
    average = noise.phase_average(phases)
    if_side = {name: power for name, power in average.items()
               if name.startswith(DUT + ".") and not noise.select({name: power}, stage)[1]}
    if not if_side:
        raise noise.NoiseError("no IF side devices in noise_if.raw")
    n_if = sum(if_side.values())

    f_dsb = noise.dsb_noise_factor(f_rf, n_if, gain_v, temp_c, RS)
    source_at_if = 2 * gain_v ** 2 * expected

    print("note: nf_dsb_db is an estimate from .noise with the LO frozen, not a periodic noise analysis")
    print(f"nf_dsb_db = {noise.to_db(f_dsb):.3f}")
    print(f"nf_rf_db = {noise.to_db(f_rf):.3f}")
    print(f"noise_if_share = {(f_dsb - f_rf) / f_dsb:.4f}")
    print(f"gain_v_db = {20 * math.log10(gain_v):.3f}")
    print(f"lo_frozen_mv = {1e3 * min(amplitude_i, amplitude_q):.1f}")
    print(f"breakdown at {RF_FREQUENCY / 1e9:.2f} GHz, share of RF stage output noise:")
    rf_group = {name: power for name, power in rf_powers.items()
                if name == SOURCE or noise.select({name: power}, stage)[1]}
    rf_total = sum(rf_group.values())
    rf_blocks = {}
    for name, power in rf_group.items():
        block = name.rpartition(".")[0] if name.startswith(DUT + ".") else name
        rf_blocks[block] = rf_blocks.get(block, 0.0) + power
    for name, power in noise.largest(rf_blocks, 4) + noise.largest(rf_group, 6):
        print(f"  {name:36s} {100 * power / rf_total:5.1f} %")
    print(f"breakdown at {IF_FREQUENCY / 1e6:.0f} MHz, phase average, share of all output noise:")
    if_total = source_at_if * f_dsb
    blocks = {}
    for name, power in if_side.items():
        block = name.rpartition(".")[0]
        blocks[block] = blocks.get(block, 0.0) + power
    for name, power in noise.largest(blocks, 8):
        print(f"  {name:36s} {100 * power / if_total:5.1f} %")
    for name, power in noise.largest(if_side, 6):
        print(f"  {name:36s} {100 * power / if_total:5.1f} %")


def emf_gain_squared(path):
    # onoise over inoise is the gain from the input source (the generator EMF) to the output
    plot = rawfile.read_one(path, noise.NOISE_PLOT)
    output = float(plot["onoise_spectrum"][0])
    referred = float(plot["inoise_spectrum"][0])
    if not referred > 0:
        raise noise.NoiseError(f"{path}: inoise_spectrum is {referred!r}")
    return (output / referred) ** 2


if __name__ == "__main__":
    try:
        main()
    except (noise.NoiseError, netlist.NetlistError, rawfile.RawError, tones.ToneError, KeyError, ValueError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
