"""Model bench: fit the Verilog-A mixer from block runs at this corner and seed, then run it against the transistors.

With --iip2 it fits the same way and prints the model's IIP2 and the IF offset of this mismatch sample."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas import modelfit, rawfile, switching, tones  # noqa: E402
from mixer_post import conversion_gain_db  # noqa: E402

TEMPLATES = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "impari.osdi"
START, STOP = 20e-9, 120e-9
TWO_TONE_START, TWO_TONE_STOP = 40e-9, 140e-9
IIP3_START, IIP3_STOP = 20e-9, 1.02e-6
R_CM = 10e3


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def write_spiceinit(folder):
    # a command bench brings its own simulator set-up: one thread, the kit's compact models and ours
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit_models = sorted(kit.glob("*.osdi"))
    if not kit_models:
        raise BenchError(f"no compiled kit models in {kit}")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; make builds it")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi '{path}'" for path in kit_models + [OSDI]]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(folder, env):
    """Simulator set-up and the probed core, which every deck that write_deck composes includes."""
    write_spiceinit(folder)
    probed, moved = modelfit.probe_core(Path(env["SIGNOFF_NETLIST"]).read_text())
    (folder / "core_probe.spice").write_text(probed)
    print("# probed core collectors: " + ", ".join(f"{net} {count}" for net, count in moved.items()))


def write_deck(folder, name, env):
    """The template with the corner's header, the cells and the probed core included under its title."""
    title, _, body = (TEMPLATES / f"{name}.sp").read_text().partition("\n")
    includes = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", ".include core_probe.spice"]
    (folder / f"{name}.sp").write_text("\n".join([title, *includes, body]))


def simulate(folder, name):
    deck = folder / f"{name}.sp"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {name}.sp with exit code {result.returncode}")
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise BenchError(f"ngspice error in {name}.sp: {errors[0].strip()}")
    return name


def run_decks(folder, names, workers=None):
    """Decks already in folder, side by side, workers at a time (all at once by default)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or len(names)) as pool:
        for future in [pool.submit(simulate, folder, name) for name in names]:
            future.result()


def run_all(folder, names, env):
    for name in names:
        write_deck(folder, name, env)
    run_decks(folder, names)


def read(folder, raw, plotname):
    path = folder / raw
    if not path.is_file():
        raise BenchError(f"no {raw} in {folder}")
    return rawfile.read_one(path, plotname)


def at(plot, vector, frequency):
    """Value of an .ac vector at one of its frequency points."""
    frequencies = plot["frequency"].real
    index = int(abs(frequencies - frequency).argmin())
    if abs(frequencies[index] - frequency) > 1e-6 * frequency:
        raise BenchError(f"{frequency:.6g} Hz is not a point of the .ac run")
    return complex(plot[vector][index])


def phasor(plot, values, frequency, start=START, stop=STOP):
    return tones.phasor(plot["time"], values, frequency, start, stop)


def differential(plot, plus, minus):
    return plot[f"v({plus})"] - plot[f"v({minus})"]


def tone_dbm(plot, frequency, start=START, stop=STOP):
    """Available power per tone of the two-tone generator, from the EMF of its tone at frequency."""
    emf = phasor(plot, plot["v(xrf.emf)"], frequency, start, stop)
    return modelfit.available_dbm(emf)


def fit_blocks(folder, temperature):
    """Every model parameter that comes from the block runs: small-signal, switching and two-tone."""
    fit = {}

    rf = read(folder, "blocks_rf.raw", "ac")
    pin_v, pin_i = at(rf, "v(pin_v)", modelfit.RF), at(rf, "i(pin_i)", modelfit.RF)
    fit["gm"] = abs(at(rf, "mm_i", modelfit.RF) / pin_v)
    fit["r_in"], fit["c_in"] = modelfit.input_network(pin_v, pin_i, modelfit.RF)
    input_admittance = at(rf, "i(pin_i)", modelfit.RF_LEAK) / at(rf, "v(pin_v)", modelfit.RF_LEAK)
    source_impedance = at(rf, "v(source_v)", modelfit.RF_LEAK)

    # 2 A of differential collector current into the load side of the quads
    transimpedance = abs(at(read(folder, "blocks_if.raw", "ac"), "if_v", modelfit.IF)) / 2.0
    measured = -at(read(folder, "blocks_out.raw", "ac"), "out_v", modelfit.IF)
    fit["r_out"] = modelfit.output_resistance(measured, modelfit.IF)
    fit["r_lo"], fit["c_lo"] = modelfit.series_rc(at(read(folder, "blocks_lo.raw", "ac"), "lo_v", modelfit.LO),
                                                  modelfit.LO)

    quads = read(folder, "switching.raw", "tran")
    quad = phasor(quads, quads["i(vquad_p)"] - quads["i(vquad_n)"], modelfit.IF)
    injected = phasor(quads, quads["i(@iinj_p[current])"] - quads["i(@iinj_n[current])"], modelfit.RF)
    fit["switching_gain"] = abs(quad) / abs(modelfit._nonzero("injected tail current", injected))
    fit["a_lo"] = abs(phasor(quads, differential(quads, "lo_p", "lo_n"), modelfit.LO))
    lo_i = abs(phasor(quads, differential(quads, "lo_i_p", "lo_i_n"), modelfit.LO))
    lo_q = abs(phasor(quads, differential(quads, "lo_q_p", "lo_q_n"), modelfit.LO))
    fit["lo_i"], fit["lo_q"] = lo_i, lo_q
    fit["k_sw"], fit["s1"] = modelfit.switching_shape(lo_i, lo_q, temperature)
    fit["ideal_switching_gain"] = 0.5 * switching.quad_product_fundamental(math.sqrt(fit["k_sw"]))
    leak = phasor(quads, quads["v(rf)"], modelfit.RF_LEAK)
    fit["g_leak"] = modelfit.leakage_current(leak, input_admittance, source_impedance)
    fit["leak_dbm"] = tones.dbm(leak)

    fit["transimpedance"] = transimpedance
    fit["open_factor"] = modelfit.open_circuit_factor(fit["r_out"], modelfit.IF, R_CM)
    fit["g_c"] = modelfit.conversion_gain(fit["gm"], fit["switching_gain"], transimpedance, fit["open_factor"])

    two_tone = read(folder, "two_tone.raw", "tran")
    window = dict(start=TWO_TONE_START, stop=TWO_TONE_STOP)
    output = differential(two_tone, "if_p", "if_n")
    fundamentals = [phasor(two_tone, output, frequency, **window) for frequency in modelfit.TWO_TONE_IF]
    im3 = [phasor(two_tone, output, frequency, **window) for frequency in modelfit.TWO_TONE_IM3]
    im2 = phasor(two_tone, output, modelfit.TWO_TONE_IM2, **window)
    pins = [abs(phasor(two_tone, two_tone["v(rf)"], frequency, **window)) for frequency in modelfit.TWO_TONE_RF]
    fit["a3"] = modelfit.cubic_coefficient(fundamentals, im3, 0.5 * sum(pins))
    fit["a2"] = modelfit.square_coefficient(
        im2, pins, modelfit.open_circuit_factor(fit["r_out"], modelfit.TWO_TONE_IM2, R_CM))
    level = tone_dbm(two_tone, modelfit.TWO_TONE_RF[0], **window)
    fit["transistor_iip3_dbm"] = modelfit.iip3_dbm(level, fundamentals, im3)
    fit["transistor_iip2_dbm"] = modelfit.iip2_dbm(level, fundamentals, im2)
    fit["two_tone_offset"] = tones.mean(two_tone["time"], output, **window)
    fit["v_cm"] = tones.mean(two_tone["time"], 0.5 * (two_tone["v(if_p)"] + two_tone["v(if_n)"]), **window)
    return fit


def offset_from(loaded, r_out):
    return loaded * modelfit.open_circuit_factor(r_out, 0.0, R_CM)


def fit_model(folder, temperature):
    """The block fit with the offset and supply current of the transistor mixer run, and its model card."""
    fit = fit_blocks(folder, temperature)
    mixer = read(folder, "mixer.raw", "tran")
    loaded = tones.mean(mixer["time"], differential(mixer, "if_p", "if_n"), START, STOP)
    fit["v_off"] = offset_from(loaded, fit["r_out"])
    write_card(folder, fit, -tones.mean(mixer["time"], mixer["i(vdd)"], START, STOP))
    return fit, mixer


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


def write_card(folder, fit, supply_current):
    names = ["a_lo", "r_lo", "c_lo", "k_sw", "s1", "r_in", "c_in", "g_leak", "g_c", "a2", "a3", "v_off",
             "r_out", "v_cm"]
    values = " ".join(f"{name}={fit[name]:.9g}" for name in names)
    (folder / "model_card.spice").write_text(
        f"* written by benches/model.py from this run's block fits\n"
        f".model impari_fit impari_model {values} r_cm={R_CM:g} i_dd={supply_current:.9g}\n")


def print_fit(fit):
    figures = [
        ("gm_ms", 1e3 * fit["gm"]), ("switching_gain", fit["switching_gain"]),
        ("ideal_switching_gain", fit["ideal_switching_gain"]), ("transimpedance_ohm", fit["transimpedance"]),
        ("r_out_ohm", fit["r_out"]), ("g_c", fit["g_c"]), ("k_sw", fit["k_sw"]), ("s1", fit["s1"]),
        ("a_lo_mv", 1e3 * fit["a_lo"]), ("lo_i_mv", 1e3 * fit["lo_i"]), ("lo_q_mv", 1e3 * fit["lo_q"]),
        ("r_lo_ohm", fit["r_lo"]), ("c_lo_pf", 1e12 * fit["c_lo"]), ("r_in_ohm", fit["r_in"]),
        ("c_in_ff", 1e15 * fit["c_in"]), ("g_leak_ua", 1e6 * fit["g_leak"]), ("leak_dbm", fit["leak_dbm"]),
        ("a3_per_v2", fit["a3"]), ("a2_per_v", fit["a2"]), ("v_off_mv", 1e3 * fit["v_off"]),
        ("v_cm_v", fit["v_cm"]), ("transistor_iip3_dbm", fit["transistor_iip3_dbm"]),
        ("transistor_iip2_dbm", fit["transistor_iip2_dbm"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--iip2", action="store_true", help="fit, then the model's IIP2 and the IF offset")
    args = parser.parse_args(argv)

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    temperature, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    prepare(folder, env)

    # transistor runs
    transistor_decks = ["blocks_ac", "switching", "two_tone"] + ([] if args.iip2 else ["mixer"])
    run_all(folder, transistor_decks, env)
    if args.iip2:
        fit = fit_blocks(folder, temperature)
        fit["v_off"] = offset_from(fit["two_tone_offset"], fit["r_out"])
        write_card(folder, fit, 0.0)
    else:
        fit, mixer = fit_model(folder, temperature)
        transistor_cg, _ = conversion_gain_db(mixer)
    print_fit(fit)

    # model runs
    model_decks = ["model_iip2"] if args.iip2 else ["model_mixer", "model_iip3"]
    run_all(folder, model_decks, env)

    if args.iip2:
        plot = read(folder, "model_iip2.raw", "tran")
        output = differential(plot, "if_p", "if_n")
        fundamentals = [phasor(plot, output, frequency) for frequency in modelfit.TWO_TONE_IF]
        im2 = phasor(plot, output, modelfit.TWO_TONE_IM2)
        print(f"iip2_dbm = {modelfit.iip2_dbm(tone_dbm(plot, modelfit.TWO_TONE_RF[0]), fundamentals, im2):.4f}")
        print(f"offset_mv = {1e3 * fit['two_tone_offset']:.5f}")
        return

    model_cg, _ = conversion_gain_db(read(folder, "model_mixer.raw", "tran"))
    print(f"transistor_cg_db = {transistor_cg:.4f}")
    print(f"model_cg_db = {model_cg:.4f}")
    print(f"cg_error_db = {abs(model_cg - transistor_cg):.4f}")

    _, _, _, iip3 = two_tone_point(read(folder, "model_iip3.raw", "tran"), modelfit.IIP3_RF[0], modelfit.IIP3_IF,
                                   modelfit.IIP3_IM3, IIP3_START, IIP3_STOP)
    print(f"iip3_dbm = {iip3:.4f}")
    print(f"vdd_v = {vdd:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, modelfit.FitError, rawfile.RawError, tones.ToneError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
