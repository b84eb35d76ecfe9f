"""DSB noise figure of each channel of the I/Q pair, an estimate from .noise with the LO frozen."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from meas import netlist, noise, rawfile, tones  # noqa: E402
from noise_post import (DUT, IF_FREQUENCY, LO_TOLERANCE, NOISY_CELLS, PIN_LOSS, RF_FREQUENCY, RS,  # noqa: E402
                        SOURCE, WINDOW, emf_gain_squared)

LO_FREQUENCY = 2.6e9
CHANNELS = {"i": ("if_i_p", "if_i_n"), "q": ("if_q_p", "if_q_n")}
QUADS = {"ib": "i", "it": "i", "qb": "q", "qt": "q"}

# micromixer_iq and its output ports for each channel
MICROMIXER = "xdut.xcore.xmm"
OUTPUTS = {"i": ("i_p", "i_n"), "q": ("q_p", "q_n")}


def rf_stages(deck, root=None):
    """RF stage of each channel, as instance paths: the micromixer's input half, the channel's own half, the pin loss.

    A channel's own half is every device with a net nearer to that channel's outputs than to the
    other channel's, counting steps through devices inside the micromixer. The input half (DC block,
    Q1, RE1) sits at the same distance from both, on the summing node and below it.
    """
    parsed = netlist.read_deck(deck, root)
    cell = _cell_at(parsed, MICROMIXER)
    mixer = next(instance for instance in netlist.flatten(parsed, cell) if instance.path == MICROMIXER)
    ports = dict(zip(parsed.subckts[cell].ports, mixer.nodes))
    missing = [port for pair in OUTPUTS.values() for port in pair if port not in ports]
    if missing:
        raise noise.NoiseError(f"{cell} at {MICROMIXER} has no port {', '.join(missing)}")
    starts = {channel: {ports[port] for port in pair} for channel, pair in OUTPUTS.items()}
    if starts["i"] & starts["q"]:
        raise noise.NoiseError(f"{MICROMIXER}: channels I and Q share the output net {sorted(starts['i'] & starts['q'])[0]}")

    devices = [instance for leaf in (*NOISY_CELLS, "cap_cmim") for instance in netlist.flatten(parsed, leaf)
               if instance.path.startswith(MICROMIXER + ".")]
    noisy = {leaf.lower() for leaf in NOISY_CELLS}
    if not any(device.cell in noisy for device in devices):
        raise noise.NoiseError(f"{deck}: no micromixer device under {MICROMIXER}")

    # Nets outside the micromixer are not walked through, or every net would reach both channels.
    outside = set(ports.values()) | {"0"} | parsed.globals
    distances = {channel: _distances(devices, nets, outside) for channel, nets in starts.items()}
    owner = {}
    for net in {node for device in devices for node in device.nodes} - outside:
        near_i, near_q = (distances[channel].get(net, math.inf) for channel in ("i", "q"))
        if near_i != near_q:
            owner[net] = "i" if near_i < near_q else "q"
    for channel, nets in starts.items():
        owner.update(dict.fromkeys(nets, channel))

    shared, own = [], {"i": [], "q": []}
    for device in devices:
        if device.cell not in noisy:
            continue
        channels = {owner[node] for node in device.nodes if node in owner}
        if len(channels) > 1:
            raise noise.NoiseError(f"{device.path} joins nets of both channels")
        (own[channels.pop()] if channels else shared).append(device.path)
    for channel, paths in own.items():
        if not paths:
            raise noise.NoiseError(f"{deck}: no micromixer device of channel {channel.upper()}'s own half")
    return {channel: shared + paths + [PIN_LOSS] for channel, paths in own.items()}, shared


def _cell_at(parsed, path):
    calls, cell = parsed.top, None
    for name in path.split("."):
        call = next((call for call in calls if call.name == name), None)
        if call is None or call.cell not in parsed.subckts:
            raise noise.NoiseError(f"no subcircuit instance at {path}")
        cell, calls = call.cell, parsed.subckts[call.cell].calls
    return cell


def _distances(devices, starts, outside):
    by_net = {}
    for device in devices:
        for node in set(device.nodes):
            by_net.setdefault(node, []).append(device)
    distance = dict.fromkeys(starts, 0)
    frontier = list(starts)
    while frontier:
        following = []
        for net in frontier:
            for device in by_net.get(net, []):
                for node in device.nodes:
                    if node not in distance and node not in outside:
                        distance[node] = distance[net] + 1
                        following.append(node)
        frontier = following
    return distance


def lo_phasors(tran):
    """Each quad's differential base LO at 2.6 GHz as a complex peak P, so the LO is Re(P exp(j w t))."""
    start, stop = WINDOW
    return {quad: tones.phasor(tran.scale, tran[f"v(xdut.lo_{quad}_p)"] - tran[f"v(xdut.lo_{quad}_n)"],
                               LO_FREQUENCY, start, stop, step=1e-12)
            for quad in QUADS}


def frozen_value(phasor, state):
    """Base voltage of a quad frozen at LO phase theta, with state = exp(j theta)."""
    return (phasor * state).real


def rf_state(phasors, channel):
    """exp(j theta) of the RF state of a channel: theta midway between the phases of its two quads."""
    total = sum(phasor.conjugate() / abs(phasor) for quad, phasor in phasors.items() if QUADS[quad] == channel)
    if abs(total) < 1e-6:
        raise noise.NoiseError(f"channel {channel.upper()}'s quads are driven in antiphase")
    return total / abs(total)


def check_frozen(path, phasors, states):
    """The operating points in path must hold every quad at its LO value for each state in turn."""
    plots = [plot for plot in rawfile.read(path) if plot.name.lower().startswith("operating point")]
    if len(plots) != len(states):
        raise noise.NoiseError(f"{path}: {len(plots)} frozen operating points for {len(states)} noise runs")
    for index, (plot, state) in enumerate(zip(plots, states)):
        for quad, phasor in phasors.items():
            frozen = float((plot[f"v(xdut.lo_{quad}_p)"] - plot[f"v(xdut.lo_{quad}_n)"])[0])
            wanted = frozen_value(phasor, state)
            if abs(frozen - wanted) > LO_TOLERANCE * abs(phasor):
                raise noise.NoiseError(f"{path.name}, state {index}: quad {quad} frozen at {frozen * 1e3:.1f} mV, "
                                       f"wanted {wanted * 1e3:.1f} mV")


def channel_figures(folder, channel, tran, stage, temp_c):
    """F_rf, IF noise and F_dsb of one channel, with the powers for its breakdown."""
    start, stop = WINDOW
    plus, minus = CHANNELS[channel]
    v_if = tones.phasor(tran.scale, tran[f"v({plus})"] - tran[f"v({minus})"], IF_FREQUENCY, start, stop, step=1e-12)
    v_emf = tones.phasor(tran.scale, tran["v(xrf.emf)"], RF_FREQUENCY, start, stop, step=1e-12)
    gain_v = abs(v_if) / abs(v_emf)

    # RF stage at 5.22 GHz
    rf_path = folder / f"noise_rf_{channel}.raw"
    rf_plots = noise.read_noise_plots(rf_path)
    if len(rf_plots) != 1:
        raise noise.NoiseError(f"{rf_path.name} holds {len(rf_plots)} noise plots, not 1")
    rf_powers = noise.group(rf_plots[0])
    f_rf = noise.rf_noise_factor(rf_powers, SOURCE, stage)

    # The simulated source must be the 50 Ohm at the bench temperature, or the sum below is off.
    source_at_emf = rf_powers[SOURCE] / emf_gain_squared(rf_path)
    expected = noise.source_density(temp_c, RS)
    if not math.isclose(source_at_emf, expected, rel_tol=0.02):
        raise noise.NoiseError(f"channel {channel.upper()}: source noise {source_at_emf:.4g} V^2/Hz, "
                               f"4kTRs is {expected:.4g}")

    # IF side at 20 MHz, averaged over the frozen phases
    phases = [noise.group(densities) for densities in noise.read_noise_plots(folder / f"noise_if_{channel}.raw")]
    average = noise.phase_average(phases)
    if_side = {name: power for name, power in average.items()
               if name.startswith(DUT + ".") and not noise.select({name: power}, stage)[1]}
    if not if_side:
        raise noise.NoiseError(f"no IF side devices in noise_if_{channel}.raw")
    n_if = sum(if_side.values())

    f_dsb = noise.dsb_noise_factor(f_rf, n_if, gain_v, temp_c, RS)
    return dict(f_dsb=f_dsb, f_rf=f_rf, gain_v=gain_v, phases=len(phases), rf_powers=rf_powers, if_side=if_side,
                if_total=2 * gain_v ** 2 * expected * f_dsb)


def breakdown(channel, figures, stage, shared):
    lines = [f"# channel {channel.upper()} at {RF_FREQUENCY / 1e9:.2f} GHz, share of RF stage output noise:"]
    powers = figures["rf_powers"]
    parts = {"source": noise.select(powers, [SOURCE])[0],
             "pin inductor loss": noise.select(powers, [PIN_LOSS])[0],
             "micromixer input half": noise.select(powers, shared)[0],
             "micromixer own half": noise.select(powers, [path for path in stage if path not in shared + [PIN_LOSS]])[0]}
    total = sum(parts.values())
    stage_powers = {name: power for name, power in powers.items() if noise.select({name: power}, stage)[1]}
    for name, power in list(parts.items()) + noise.largest(stage_powers, 4):
        lines.append(f"#   {name:36s} {100 * power / total:5.1f} %")

    lines.append(f"# channel {channel.upper()} at {IF_FREQUENCY / 1e6:.0f} MHz, phase average, share of all output noise:")
    blocks = {}
    for name, power in figures["if_side"].items():
        block = name.rpartition(".")[0]
        blocks[block] = blocks.get(block, 0.0) + power
    for name, power in noise.largest(blocks, 6) + noise.largest(figures["if_side"], 4):
        lines.append(f"#   {name:36s} {100 * power / figures['if_total']:5.1f} %")
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    tran = rawfile.read_one(folder / "noise_tran.raw", "transient")
    phasors = lo_phasors(tran)
    stages, shared = rf_stages(folder / "run.sp", Path.cwd())

    # frozen LO states against the transient's LO
    rf_states = [rf_state(phasors, channel) for channel in CHANNELS]
    check_frozen(folder / "noise_rf_phase.raw", phasors, rf_states)
    results = {channel: channel_figures(folder, channel, tran, stages[channel], temp_c) for channel in CHANNELS}
    count = results["i"]["phases"]
    if results["q"]["phases"] != count:
        raise noise.NoiseError(f"{count} IF noise runs for channel I, {results['q']['phases']} for channel Q")
    check_frozen(folder / "noise_phase.raw", phasors,
                 [complex(math.cos(2 * math.pi * index / count), math.sin(2 * math.pi * index / count))
                  for index in range(count)])

    worse = max(results, key=lambda channel: results[channel]["f_dsb"])
    print("# note: nf_dsb_db is an estimate from .noise with the LO frozen, not a periodic noise analysis")
    print(f"nf_dsb_db = {noise.to_db(results[worse]['f_dsb']):.3f}")
    print(f"# worse noise figure in channel {worse.upper()}")
    for suffix, channel in (("", worse), ("_i", "i"), ("_q", "q")):
        figures = results[channel]
        if suffix:
            print(f"nf_dsb{suffix}_db = {noise.to_db(figures['f_dsb']):.3f}")
        print(f"nf_rf{suffix}_db = {noise.to_db(figures['f_rf']):.3f}")
        print(f"noise_if_share{suffix} = {(figures['f_dsb'] - figures['f_rf']) / figures['f_dsb']:.4f}")
        print(f"gain_v{suffix}_db = {20 * math.log10(figures['gain_v']):.3f}")

    amplitudes = {quad: abs(phasor) for quad, phasor in phasors.items()}
    print(f"lo_frozen_mv = {1e3 * min(amplitudes.values()):.1f}")
    print("# LO peak at the bases " + ", ".join(f"{quad} {1e3 * amplitude:.1f} mV" for quad, amplitude in amplitudes.items()))
    for channel, state in zip(CHANNELS, rf_states):
        shares = [frozen_value(phasor, state) / abs(phasor) for quad, phasor in phasors.items() if QUADS[quad] == channel]
        print(f"# RF state of channel {channel.upper()}: quads at " + " and ".join(f"{share:.3f}" for share in shares)
              + " of their peak")
    print(f"# RF stage: {len(shared)} devices of the input half, {len(stages['i']) - len(shared) - 1} of channel I, "
          f"{len(stages['q']) - len(shared) - 1} of channel Q")
    for channel in CHANNELS:
        for line in breakdown(channel, results[channel], stages[channel], shared):
            print(line)


if __name__ == "__main__":
    try:
        main()
    except (noise.NoiseError, netlist.NetlistError, rawfile.RawError, tones.ToneError, KeyError, ValueError) as error:
        print(f"noise_iq_post: {error}", file=sys.stderr)
        sys.exit(1)
