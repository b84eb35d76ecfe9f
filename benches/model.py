"""Model bench: fit the Verilog-A mixer from block runs at this corner and seed, then run it against the transistors.

With --iip2 it fits the same way and sets the model's IIP2 beside the transistors' under this mismatch sample.
With --check it fits the same way and sets the model beside the transistors with two tones 4 MHz apart
and into a second load, runs too long for the model bench."""

import argparse
import cmath
import concurrent.futures
import hashlib
import math
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas import modelfit, rawfile, spicerun, switching, tones  # noqa: E402
from mixer_post import conversion_gain_db  # noqa: E402

TEMPLATES = ROOT / "benches" / "model"
# KLU orders the matrix from its structure; Sparse keeps the order that the operating point's path
# picked, which at fast_hot made the core's two-tone run twice as slow (doc/failures.md). No deck here runs .noise.
SOLVER = ".option klu"
OSDI = ROOT / "build" / "model" / "impari.osdi"
RUN_STORE = ROOT / "build" / "model_runs"
START, STOP = 20e-9, 120e-9
SWITCHING_STOP = 70e-9
CHAIN_START, CHAIN_STOP = 100e-9, 1.1e-6
CHAIN_IM2_START, CHAIN_IM2_STOP = 100e-9, 200e-9
IIP3_START, IIP3_STOP = 20e-9, 1.02e-6
CHECK_START, CHECK_STOP = 20e-9, 270e-9
# The IF chain rings for some 40 ns after the tones start, which puts tens of uV into the 10 MHz bin
# of a window from 20 ns, so the core's two-tone run and the model's IIP2 run are read from 60 ns.
TWO_TONE_START, TWO_TONE_STOP = 60e-9, 160e-9
TRIM_TOLERANCE = 0.1e-6
IF_FIT_TOP = 40e6
R_CM = 10e3
WORKERS = 3

# transistor runs, longest first so that the short ones fill the gaps. The IF chain runs
# are trimmed to the quads' DC in the switching run, so they start once that has finished.
FIT_DECKS = ["core_two_tone", "switching", "switching_half", "blocks_ac"]
CHAIN_DECKS = ["if_two_tone", "if_im2"]


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def kit_models():
    try:
        return spicerun.kit_models()
    except spicerun.SpiceRunError as error:
        raise BenchError(str(error)) from None


def write_spiceinit(folder):
    # a command bench brings its own simulator set-up: one thread, the kit's compact models and ours
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; make builds it")
    try:
        spicerun.write_spiceinit(folder, "benches/model.py", ROOT, [OSDI])
    except spicerun.SpiceRunError as error:
        raise BenchError(str(error)) from None


def prepare(folder, env):
    """Simulator set-up and the probed core, which every deck that write_deck composes includes."""
    write_spiceinit(folder)
    probed, moved = modelfit.probe_core(Path(env["SIGNOFF_NETLIST"]).read_text())
    (folder / "core_probe.spice").write_text(
        "* written by benches/model.py: subckt core with its micromixer and top-quad collectors on ports\n" + probed)
    print("# probed core collectors: " + ", ".join(f"{net} {count}" for net, count in moved.items()))


def write_deck(folder, name, env, values=None):
    """The template with the corner's header, the cells and the probed core included under its title.

    values become .csparam lines, which the deck's control section reads as vectors."""
    title, _, body = (TEMPLATES / f"{name}.sp").read_text().partition("\n")
    title += f" (written by benches/model.py from benches/model/{name}.sp)"
    includes = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", ".include core_probe.spice"]
    parameters = [f".csparam {key} = {value:.9g}" for key, value in (values or {}).items()]
    (folder / f"{name}.sp").write_text("\n".join([title, SOLVER, *includes, *parameters, body]))


def simulate(folder, name):
    try:
        spicerun.simulate(folder, name, "benches/model.py")
    except spicerun.SpiceRunError as error:
        raise BenchError(str(error)) from None
    return name


def run_decks(folder, names, workers=WORKERS):
    """Decks already in folder, side by side, workers at a time."""
    if not names:
        return
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(workers, len(names))) as pool:
        for future in [pool.submit(simulate, folder, name) for name in names]:
            future.result()


def run_all(folder, names, env):
    for name in names:
        write_deck(folder, name, env)
    run_decks(folder, names)


def raw_names(name):
    names = re.findall(r"^\s*write\s+(\S+\.raw)", (TEMPLATES / f"{name}.sp").read_text(), re.M)
    if not names:
        raise BenchError(f"benches/model/{name}.sp writes no raw file")
    return names


def run_key(folder, name, env, values=None):
    """Hash of all that a transistor run reads: its template, the corner's header and netlist, the probed core,
    the benches' source files and the kit's compiled models (by name and size)."""
    template = (TEMPLATES / f"{name}.sp").read_text()
    if "impari_fit" in template:
        raise BenchError(f"{name} runs the model, which the run store never holds")
    digest = hashlib.sha256((SOLVER + "\n" + template).encode())
    sources = [Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), folder / "core_probe.spice"]
    sources += sorted((ROOT / "benches").glob("*.spice")) + sorted(TEMPLATES.glob("*.spice"))
    for path in sources:
        # comment lines name the bench that wrote a file, which an equal run may not share
        text = "\n".join(line for line in path.read_text().splitlines() if not line.lstrip().startswith("*"))
        digest.update(f"{path.name}\0{text}\0".encode())
    for path in kit_models():
        digest.update(f"{path.name} {path.stat().st_size}\n".encode())
    for key, value in sorted((values or {}).items()):
        digest.update(f"{key} = {value:.9g}\n".encode())
    return digest.hexdigest()[:24]


def fetch_run(folder, name, env, values=None):
    stored, raws = RUN_STORE / run_key(folder, name, env, values), raw_names(name)
    if not all((stored / raw).is_file() for raw in raws):
        return False
    for raw in raws:
        shutil.copyfile(stored / raw, folder / raw)
    (folder / f"{name}.log").write_text(f"* {name}.sp not simulated: its raw files are an equal run's, from {stored}\n")
    print(f"# {name}: reused from the run store, key {stored.name}")
    return True


def store_run(folder, name, env, values=None):
    stored = RUN_STORE / run_key(folder, name, env, values)
    stored.mkdir(parents=True, exist_ok=True)
    for raw in raw_names(name):
        # a bench beside this one may be storing the same run, so each file lands whole or not at all
        partial = stored / f".{raw}.{os.getpid()}"
        shutil.copyfile(folder / raw, partial)
        os.replace(partial, stored / raw)


def run_fit(folder, env, extra=(), reuse=False, keep=(), written=(), decks=FIT_DECKS):
    """The fit's decks and the extra ones, three at a time, with the IF chain runs behind the switching run.

    With reuse, every deck but those in keep is read from the run store when an equal run is there.
    Decks in written are already in folder, composed by the caller."""
    names = [decks[0], *extra, *written, *decks[1:]]
    for name in names:
        if name not in written:
            write_deck(folder, name, env)
    stored = set(names + CHAIN_DECKS) - set(keep) if reuse else set()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_or_fetch, folder, name, env, name in stored) for name in names}
        futures["switching"].result()
        values = {"running_quad_dm": running_quad_dm(read(folder, "switching.raw", "tran"))}
        for name in CHAIN_DECKS:
            write_deck(folder, name, env, values)
            futures[name] = pool.submit(run_or_fetch, folder, name, env, name in stored, values)
        for future in futures.values():
            future.result()


def run_or_fetch(folder, name, env, reuse, values=None):
    if not (reuse and fetch_run(folder, name, env, values)):
        simulate(folder, name)
        if reuse:
            store_run(folder, name, env, values)
    return name


def read(folder, raw, plotname):
    path = folder / raw
    if not path.is_file():
        raise BenchError(f"no {raw} in {folder}")
    return rawfile.read_one(path, plotname)


def value_at(frequencies, values, frequency):
    """Value of an .ac sweep at one of its frequency points."""
    index = int(abs(frequencies - frequency).argmin())
    if abs(frequencies[index] - frequency) > 1e-6 * frequency:
        raise BenchError(f"{frequency:.6g} Hz is not a point of the .ac run")
    return complex(values[index])


def at(plot, vector, frequency):
    """Value of an .ac vector at one of its frequency points."""
    return value_at(plot["frequency"].real, plot[vector], frequency)


def phasor(plot, values, frequency, start=START, stop=STOP):
    return tones.phasor(plot["time"], values, frequency, start, stop)


def differential(plot, plus, minus):
    return plot[f"v({plus})"] - plot[f"v({minus})"]


def tone_dbm(plot, frequency, start=START, stop=STOP):
    """Available power per tone of the two-tone generator, from the EMF of its tone at frequency."""
    emf = phasor(plot, plot["v(xrf.emf)"], frequency, start, stop)
    return modelfit.available_dbm(emf)


def running_quad_dm(plot):
    """Mean differential current of the switching quads with the LO running (into out_p, less into out_n)."""
    return tones.mean(plot["time"], plot["i(vquad_p)"] - plot["i(vquad_n)"], START, SWITCHING_STOP)


def check_trim(plot, target, start, stop):
    """Raise unless the held quads and the trim currents carry the running quads' differential DC."""
    carried = tones.mean(plot["time"], plot["i(vquad_p)"] - plot["i(vquad_n)"]
                         + plot["i(@itrim_p[current])"] - plot["i(@itrim_n[current])"], start, stop)
    if not abs(carried - target) <= TRIM_TOLERANCE:
        raise BenchError(f"the trimmed quads carry {1e6 * carried:.3f} uA against {1e6 * target:.3f} uA running")


def test_currents(plot, frequencies, window):
    """Differential phasors of the two test currents, itest1 at the first frequency and itest2 at the second."""
    return [phasor(plot, plot[f"i(@itest{tone}_p[current])"] - plot[f"i(@itest{tone}_n[current])"], frequency, **window)
            for tone, frequency in zip((1, 2), frequencies)]


def switching_point(plot):
    """Switching gain (quad collector current at the IF over the injected tail current) and LO peaks."""
    window = dict(start=START, stop=SWITCHING_STOP)
    quad = phasor(plot, plot["i(vquad_p)"] - plot["i(vquad_n)"], modelfit.IF, **window)
    injected = phasor(plot, plot["i(@iinj_p[current])"] - plot["i(@iinj_n[current])"], modelfit.RF, **window)
    gain = abs(quad) / abs(modelfit._nonzero("injected tail current", injected))
    peaks = {name: abs(phasor(plot, differential(plot, f"{name}_p", f"{name}_n"), modelfit.LO, **window))
             for name in ("lo", "lo_i", "lo_q")}
    return gain, peaks


def fit_blocks(folder, half=True):
    """Every model parameter, from the block runs: small-signal, switching and the two large-signal runs.

    Without the half-LO run the switching shape is a plain tanh product from the full-LO gain alone."""
    fit = {}

    # RF port and micromixer
    rf = read(folder, "blocks_rf.raw", "ac")
    pin_v, pin_i = at(rf, "v(pin_v)", modelfit.RF), at(rf, "i(pin_i)", modelfit.RF)
    fit["gm"] = abs(at(rf, "mm_i", modelfit.RF) / pin_v)
    fit["r_in"], fit["c_in"] = modelfit.input_network(pin_v, pin_i, modelfit.RF)
    input_admittance = at(rf, "i(pin_i)", modelfit.RF_LEAK) / at(rf, "v(pin_v)", modelfit.RF_LEAK)
    source_impedance = at(rf, "v(source_v)", modelfit.RF_LEAK)
    fit["r_lo"], fit["c_lo"] = modelfit.series_rc(at(read(folder, "blocks_lo.raw", "ac"), "lo_v", modelfit.LO),
                                                  modelfit.LO)

    # load and IF amplifier, per ampere of differential (or summed common-mode) current at the quads.
    # blocks_ac draws its test currents out of out_p, while the quad probes and the chain's test
    # currents are positive into out_p, so both transfers change sign here to keep the IM2 phases.
    transfer = read(folder, "blocks_if.raw", "ac")
    measured = -read(folder, "blocks_out.raw", "ac")["out_v"]
    common = -read(folder, "blocks_cm.raw", "ac")["cm_v"] / 2.0
    frequencies = transfer["frequency"].real
    loaded = -transfer["if_v"] / 2.0
    open_transfer = modelfit.open_circuit(loaded, measured, frequencies)
    open_common = modelfit.open_circuit(common, measured, frequencies)

    def point(values, frequency):
        return value_at(frequencies, values, frequency)

    fit["transimpedance"] = abs(point(loaded, modelfit.IF))
    fit["r_out"], fit["c_out"] = modelfit.output_network(point(measured, modelfit.IF), modelfit.IF)
    # the pole left once the output network's own is taken out
    source = open_transfer / modelfit.output_response(fit["r_out"], fit["c_out"], frequencies)
    band = frequencies <= IF_FIT_TOP
    _, fit["f_if"] = modelfit.if_pole(frequencies[band], source[band])

    def response(frequency):
        """Model's open-circuit IF over its source v_oc, both poles."""
        pole = 1.0 / (1.0 + 1j * frequency / fit["f_if"])
        return pole * modelfit.output_response(fit["r_out"], fit["c_out"], frequency)

    fit["open_factor"] = abs(point(open_transfer, modelfit.IF)) / fit["transimpedance"]

    # stacked quads with the real LO, at the LO of the benches and, where that run is made, at half its amplitude
    quads = read(folder, "switching.raw", "tran")
    fit["switching_gain"], peaks = switching_point(quads)
    fit["a_lo"], fit["lo_i"], fit["lo_q"] = peaks["lo"], peaks["lo_i"], peaks["lo_q"]
    if half:
        fit["half_gain"], half_peaks = switching_point(read(folder, "switching_half.raw", "tran"))
        fit["half_ratio"] = half_peaks["lo"] / fit["a_lo"]
        fit["a_sw"], fit["knee"], fit["s1"] = modelfit.switching_shape(
            fit["switching_gain"], fit["half_gain"], fit["half_ratio"])
    else:
        fit["a_sw"], fit["knee"], fit["s1"] = modelfit.tanh_shape(fit["switching_gain"])
    fit["g_c"] = modelfit.conversion_gain(fit["gm"], fit["switching_gain"], fit["transimpedance"],
                                          fit["open_factor"] / abs(response(modelfit.IF)))

    # 2LO leakage, offset, IF common mode and supply current with the LO running and the RF off
    window = dict(start=START, stop=SWITCHING_STOP)
    leak = phasor(quads, quads["v(rf)"], modelfit.RF_LEAK, **window)
    fit["g_leak"] = modelfit.leakage_current(leak, input_admittance, source_impedance)
    fit["leak_dbm"] = tones.dbm(leak)
    fit["offset"] = tones.mean(quads["time"], differential(quads, "if_p", "if_n"), **window)
    # the model makes part of the offset itself, from its own leakage, so v_off leaves that part out
    fit["self_mixing"] = modelfit.self_mixing(fit["g_c"], fit["g_leak"], fit["r_in"], fit["c_in"], source_impedance)
    fit["v_off"] = fit["offset"] * modelfit.open_circuit_factor(fit["r_out"], fit["c_out"], 0.0) - fit["self_mixing"]
    fit["v_cm"] = tones.mean(quads["time"], 0.5 * (quads["v(if_p)"] + quads["v(if_n)"]), **window)
    fit["i_dd"] = -tones.mean(quads["time"], quads["i(vdd)"], **window)

    # micromixer into the switching quads, at the core's outputs
    core = read(folder, "core_two_tone.raw", "tran")
    window = dict(start=TWO_TONE_START, stop=TWO_TONE_STOP)
    output = core["i(vquad_p)"] - core["i(vquad_n)"]
    pins = [phasor(core, core["v(rf)"], frequency, **window) for frequency in modelfit.TWO_TONE_RF]
    pin_peak = 0.5 * sum(abs(value) for value in pins)
    fundamentals = [phasor(core, output, frequency, **window) for frequency in modelfit.TWO_TONE_IF]
    front = modelfit.cubic_coefficient(fundamentals, [phasor(core, output, frequency, **window)
                                                      for frequency in modelfit.TWO_TONE_IM3], pin_peak)
    fit["core_gm"] = 0.5 * sum(abs(value) for value in fundamentals) / pin_peak
    core_dm = modelfit.square_coefficient(phasor(core, output, modelfit.TWO_TONE_IM2, **window), pins)
    core_cm = modelfit.square_coefficient(
        phasor(core, core["i(vquad_p)"] + core["i(vquad_n)"], modelfit.TWO_TONE_IM2, **window), pins)

    # load and IF amplifier from a two-tone test current, held at the running quads' DC
    fit["running_quad_dm"] = running_quad_dm(quads)
    chain = read(folder, "if_two_tone.raw", "tran")
    window = dict(start=CHAIN_START, stop=CHAIN_STOP)
    check_trim(chain, fit["running_quad_dm"], **window)
    output = differential(chain, "if_p", "if_n")
    currents = test_currents(chain, modelfit.CHAIN_IF, window)
    current_peak = 0.5 * sum(abs(value) for value in currents)
    back = modelfit.cubic_coefficient([phasor(chain, output, frequency, **window) for frequency in modelfit.CHAIN_IF],
                                      [phasor(chain, output, frequency, **window)
                                       for frequency in modelfit.CHAIN_IM3], current_peak)
    # the a2 paths need blocks_ac and the test currents in one sign, which the 20 MHz tone checks
    modelfit.check_transfer("IF chain gain at 20 MHz",
                            phasor(chain, output, modelfit.CHAIN_IF[0], **window) / currents[0],
                            point(loaded, modelfit.CHAIN_IF[0]))

    # the chain's IM2 from the core's own IF tones, whose 10 MHz product differs from a 1 MHz one
    chain = read(folder, "if_im2.raw", "tran")
    window = dict(start=CHAIN_IM2_START, stop=CHAIN_IM2_STOP)
    check_trim(chain, fit["running_quad_dm"], **window)
    currents = test_currents(chain, modelfit.TWO_TONE_IF, window)
    chain_square = modelfit.square_coefficient(
        phasor(chain, differential(chain, "if_p", "if_n"), modelfit.TWO_TONE_IM2, **window), currents)

    # a3 from both
    fit["a3_core"], fit["a3_chain"] = front, back * fit["core_gm"] ** 2
    fit["a3"] = modelfit.real_cubic(modelfit.cascade_cubic([(front, 1.0), (back, fit["core_gm"])]))

    # a2 from every path of the f2 - f1 product to the IF pins, each a phasor per V2 conj(V1) at the RF pin
    # referred to the model's IF source. The chain's own path gets there through the core's conversion at
    # both tones, in which the LO phase cancels. Adding the paths as phasors makes a2 an estimate rather
    # than the worst-phase bound.
    im2 = modelfit.TWO_TONE_IM2
    paths = {
        "a2_core": (core_dm, point(open_transfer, im2) / response(im2)),
        "a2_common": (core_cm, point(open_common, im2) / response(im2)),
        "a2_chain": (chain_square, point(open_transfer, im2) / point(loaded, im2) / response(im2),
                     modelfit.tone_product(fundamentals) / modelfit.tone_product(pins)),
    }
    for name, path in paths.items():
        fit[name] = modelfit.square_paths([path])
    # The model's a3 mixes its own 2LO leakage with the tones into the same product, and the core's IM2
    # holds the transistors' own, so a2 leaves that part out of the size of the sum.
    fit["self_square"] = modelfit.self_square(fit["a3"], fit["self_mixing"])
    fit["a2"] = abs(sum(fit[name] for name in paths)) - fit["self_square"]
    return fit


def write_card(folder, fit):
    names = ["a_lo", "r_lo", "c_lo", "a_sw", "knee", "s1", "r_in", "c_in", "g_leak", "g_c", "a2", "a3", "v_off",
             "f_if", "r_out", "c_out", "v_cm", "i_dd"]
    values = " ".join(f"{name}={fit[name]:.9g}" for name in names)
    (folder / "model_card.spice").write_text(
        f"* written by benches/model.py from this run's block fits\n"
        f".model impari_fit impari_model {values} r_cm={R_CM:g}\n")


def print_fit(fit):
    figures = [
        ("gm_ms", 1e3 * fit["gm"]), ("switching_gain", fit["switching_gain"]),
        *[(name, fit[name]) for name in ("half_gain", "half_ratio") if name in fit],
        ("a_sw", fit["a_sw"]), ("knee", fit["knee"]), ("s1", fit["s1"]),
        ("transimpedance_ohm", fit["transimpedance"]), ("open_factor", fit["open_factor"]),
        ("r_out_ohm", fit["r_out"]), ("c_out_ff", 1e15 * fit["c_out"]), ("f_if_mhz", 1e-6 * fit["f_if"]),
        ("g_c", fit["g_c"]), ("a_lo_mv", 1e3 * fit["a_lo"]), ("lo_i_mv", 1e3 * fit["lo_i"]),
        ("lo_q_mv", 1e3 * fit["lo_q"]), ("r_lo_ohm", fit["r_lo"]), ("c_lo_pf", 1e12 * fit["c_lo"]),
        ("r_in_ohm", fit["r_in"]), ("c_in_ff", 1e15 * fit["c_in"]), ("g_leak_ua", 1e6 * fit["g_leak"]),
        ("leak_dbm", fit["leak_dbm"]), ("core_gm_ms", 1e3 * fit["core_gm"]),
        ("a3_core_per_v2", abs(fit["a3_core"])), ("a3_core_deg", math.degrees(cmath.phase(fit["a3_core"]))),
        ("a3_chain_per_v2", abs(fit["a3_chain"])), ("a3_chain_deg", math.degrees(cmath.phase(fit["a3_chain"]))),
        ("a3_per_v2", fit["a3"]),
        ("a2_core_per_v", abs(fit["a2_core"])), ("a2_core_deg", math.degrees(cmath.phase(fit["a2_core"]))),
        ("a2_common_per_v", abs(fit["a2_common"])), ("a2_common_deg", math.degrees(cmath.phase(fit["a2_common"]))),
        ("a2_chain_per_v", abs(fit["a2_chain"])), ("a2_chain_deg", math.degrees(cmath.phase(fit["a2_chain"]))),
        ("self_square_per_v", fit["self_square"]), ("a2_per_v", fit["a2"]),
        ("running_quad_dm_ua", 1e6 * fit["running_quad_dm"]), ("offset_mv", 1e3 * fit["offset"]),
        ("self_mixing_mv", 1e3 * fit["self_mixing"]), ("v_off_mv", 1e3 * fit["v_off"]), ("v_cm_v", fit["v_cm"]),
        ("i_dd_ma", 1e3 * fit["i_dd"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def two_tone_point(plot, rf, fundamentals, products, start, stop):
    """Available input per tone, output per tone and the larger IM3 (dBm into the load), and IIP3."""
    output = differential(plot, "if_p", "if_n")
    tone = [phasor(plot, output, frequency, start, stop) for frequency in fundamentals]
    im3 = [phasor(plot, output, frequency, start, stop) for frequency in products]
    level = tone_dbm(plot, rf, start, stop)
    iip3 = modelfit.iip3_dbm(level, tone, im3)
    output_dbm = tones.dbm(0.5 * sum(abs(value) for value in tone), modelfit.LOAD_OHMS)
    im3_dbm = tones.dbm(max(abs(value) for value in im3), modelfit.LOAD_OHMS)
    return level, output_dbm, im3_dbm, iip3


def if_amplitude(folder, raw):
    return conversion_gain_db(read(folder, raw, "tran"))[1]


def model_bench(folder, env, vdd):
    run_fit(folder, env, ["mixer"], reuse=True)
    fit = fit_blocks(folder)
    write_card(folder, fit)
    print_fit(fit)
    transistor_cg, _ = conversion_gain_db(read(folder, "mixer.raw", "tran"))

    run_all(folder, ["model_mixer", "model_iip3"], env)
    model_cg, _ = conversion_gain_db(read(folder, "model_mixer.raw", "tran"))
    print(f"transistor_cg_db = {transistor_cg:.4f}")
    print(f"model_cg_db = {model_cg:.4f}")
    print(f"cg_error_db = {abs(model_cg - transistor_cg):.4f}")
    _, _, _, iip3 = two_tone_point(read(folder, "model_iip3.raw", "tran"), modelfit.IIP3_RF[0], modelfit.IIP3_IF,
                                   modelfit.IIP3_IM3, IIP3_START, IIP3_STOP)
    print(f"iip3_dbm = {iip3:.4f}")
    print(f"vdd_v = {vdd:.4g}")


def iip2_bench(folder, env):
    # The model runs here hold the LO at 0 dBm, where the switching shape only sets harmonics that
    # no IIP2 product sees, so the half-LO run is left out and the shape is a plain tanh.
    run_fit(folder, env, decks=[name for name in FIT_DECKS if name != "switching_half"])
    fit = fit_blocks(folder, half=False)
    write_card(folder, fit)
    print_fit(fit)

    run_all(folder, ["model_iip2"], env)
    # the transistor two-tone is the core_two_tone run of the fit, read at the IF pins under the same sample
    transistor = two_tone_iip2(read(folder, "core_two_tone.raw", "tran"))
    model = two_tone_iip2(read(folder, "model_iip2.raw", "tran"))
    print(f"transistor_iip2_dbm = {transistor:.4f}")
    print(f"iip2_dbm = {model:.4f}")
    print(f"iip2_error_db = {abs(model - transistor):.4f}")


def two_tone_iip2(plot):
    """IIP2 at the IF pins from the two tones 10 MHz apart, referred to the power available per tone."""
    window = dict(start=TWO_TONE_START, stop=TWO_TONE_STOP)
    output = differential(plot, "if_p", "if_n")
    fundamentals = [phasor(plot, output, frequency, **window) for frequency in modelfit.TWO_TONE_IF]
    im2 = phasor(plot, output, modelfit.TWO_TONE_IM2, **window)
    return modelfit.iip2_dbm(tone_dbm(plot, modelfit.TWO_TONE_RF[0], **window), fundamentals, im2)


def check_bench(folder, env):
    # the transistor two-tone takes most of the time, so it starts with the first three
    run_fit(folder, env, ["iip3_mixer", "mixer_10k"], reuse=True, keep=["iip3_mixer", "mixer_10k"])
    fit = fit_blocks(folder)
    write_card(folder, fit)
    print_fit(fit)

    run_all(folder, ["model_iip3_check", "model_mixer_10k"], env)
    iip3 = {}
    for name in ("iip3_mixer", "model_iip3_check"):
        iip3[name] = two_tone_point(read(folder, f"{name}.raw", "tran"), modelfit.CHECK_RF[0], modelfit.CHECK_IF,
                                    modelfit.CHECK_IM3, CHECK_START, CHECK_STOP)[3]
    print(f"transistor_iip3_dbm = {iip3['iip3_mixer']:.4f}")
    print(f"model_iip3_dbm = {iip3['model_iip3_check']:.4f}")
    print(f"iip3_error_db = {abs(iip3['model_iip3_check'] - iip3['iip3_mixer']):.4f}")

    transistor, model = if_amplitude(folder, "mixer_10k.raw"), if_amplitude(folder, "model_mixer_10k.raw")
    print(f"transistor_if_10k_mv = {1e3 * transistor:.4f}")
    print(f"model_if_10k_mv = {1e3 * model:.4f}")
    print(f"load_10k_error_db = {abs(20 * math.log10(model / transistor)):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--iip2", action="store_true", help="fit, then the model's IIP2")
    group.add_argument("--check", action="store_true", help="fit, then IIP3 and a 10 kOhm load beside the transistors")
    args = parser.parse_args(argv)

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    prepare(folder, env)
    if args.iip2:
        iip2_bench(folder, env)
    elif args.check:
        check_bench(folder, env)
    else:
        model_bench(folder, env, float(env["SIGNOFF_VDD"]))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, modelfit.FitError, rawfile.RawError, tones.ToneError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
