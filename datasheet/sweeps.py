"""Datasheet sweeps: each writes its curve as CSV in $SIGNOFF_DIR and prints its figures."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from meas import modelfit, rawfile, tones  # noqa: E402
from mixer_post import conversion_gain_db, lo_amplitudes_mv  # noqa: E402

WORKERS = 3
IF = 20e6
BAND_CENTER = 5.2e9
# a 20 MHz WLAN channel centred on the 20 MHz IF
PASSBAND = (10e6, 30e6)
LO_LEVELS = (-9, -6, -3, 0, 3, 6)
RF_FREQUENCIES = (5.0e9, 5.1e9, 5.2e9, 5.3e9, 5.4e9)
COMPRESSION_LEVELS = (-40, -30, -25, -20, -17, -14, -11, -8, -5)
TRANSISTOR_LEVELS = (-45, -40, -35)
# The model is a pure cubic, whose output folds over above about -20 dBm, so its curve stops there
MODEL_LEVELS = (-50, -45, -40, -35, -30, -25, -20)

# levels written in the templates of benches/model
TWO_TONE_LEVEL = -40
MODEL_IIP3_LEVEL = -35


class SweepError(ValueError):
    pass


def tag(level):
    return f"m{-level}" if level < 0 else f"p{level}"


def substitute(text, changes):
    """text with every (old, new) of changes made, each old found exactly once."""
    for old, new in changes:
        count = text.count(old)
        if count != 1:
            raise SweepError(f"{old!r} is in the template {count} times, not once")
        text = text.replace(old, new)
    return text


def write_variant(folder, template, name, env, title, changes):
    """A deck of benches/model, composed by model.write_deck, under a new title and with changes made."""
    model.write_deck(folder, template, env)
    composed = folder / f"{template}.sp"
    _, _, body = substitute(composed.read_text(), changes).partition("\n")
    composed.unlink()
    (folder / f"{name}.sp").write_text(f"{title} (written by datasheet/sweeps.py from benches/model/{template}.sp)\n{body}")
    return name


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(header)
        table.writerows([[f"{value:.6g}" for value in row] for row in rows])


def report(folder, figures):
    """Print the figures as name = number, and keep them in figures.csv for the plots."""
    for name, value in figures:
        if not math.isfinite(value):
            raise SweepError(f"{name} is {value}")
    with open(folder / "figures.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["name", "value"])
        table.writerows([name, f"{value:.6g}"] for name, value in figures)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def upper_corner(frequencies, response_db, reference, level=-3.0):
    """First frequency above reference where the response falls to level dB, interpolated in log f.

    None if it stays above level to the end of the sweep."""
    frequencies = np.asarray(frequencies, dtype=float)
    response_db = np.asarray(response_db, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != response_db.shape or frequencies.size < 2:
        raise SweepError("frequencies and response differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(response_db))):
        raise SweepError("the response holds nan or inf")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise SweepError("frequencies are not positive and rising")
    if not frequencies[0] <= reference <= frequencies[-1]:
        raise SweepError(f"reference {reference:.6g} Hz is outside the sweep")

    above = np.flatnonzero(frequencies >= reference)
    for low, high in zip(above[:-1], above[1:]):
        if response_db[low] > level >= response_db[high]:
            share = (level - response_db[low]) / (response_db[high] - response_db[low])
            span = math.log(frequencies[high] / frequencies[low])
            return frequencies[low] * math.exp(share * span)
    return None


def compression_point(levels, gains, drop=1.0):
    """Input level where the gain has fallen by drop dB from its value at the first level, interpolated linearly."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 2:
        raise SweepError("levels and gains differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise SweepError("the gains hold nan or inf")
    if np.any(np.diff(levels) <= 0):
        raise SweepError("levels are not rising")

    target = gains[0] - drop
    for low in range(levels.size - 1):
        if gains[low] > target >= gains[low + 1]:
            share = (gains[low] - target) / (gains[low] - gains[low + 1])
            return float(levels[low] + share * (levels[low + 1] - levels[low]))
    raise SweepError(f"the gain does not fall by {drop:g} dB up to {levels[-1]:g} dBm")


# Command benches

def lo_power(folder, env):
    names = []
    for level in LO_LEVELS:
        name = f"mixer_lo_{tag(level)}"
        names.append(write_variant(folder, "mixer", name, env,
                                   f"Impari datasheet: whole mixer on transistors, LO at {level} dBm", [
                                       ("lo_drive dbm=0", f"lo_drive dbm={level}"),
                                       (".save v(if_p) v(if_n) v(xrf.emf) i(vdd)",
                                        ".save v(if_p) v(if_n) v(xrf.emf) i(vdd)\n"
                                        ".save v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)"),
                                       ("write mixer.raw", f"write {name}.raw"),
                                   ]))
    model.run_fit(folder, env, written=names)

    # the model, fitted as the model bench fits it, at the same LO levels
    model.write_card(folder, model.fit_blocks(folder))
    fitted = []
    for level in LO_LEVELS:
        name = f"model_lo_{tag(level)}"
        fitted.append(write_variant(folder, "model_mixer", name, env,
                                    f"Impari datasheet: Verilog-A model, LO at {level} dBm", [
                                        ("lo_drive dbm=0", f"lo_drive dbm={level}"),
                                        ("write model_mixer.raw", f"write {name}.raw"),
                                    ]))
    model.run_decks(folder, fitted, WORKERS)

    rows, figures = [], []
    for level, name, twin in zip(LO_LEVELS, names, fitted):
        plot = model.read(folder, f"{name}.raw", "tran")
        gain, _ = conversion_gain_db(plot)
        model_gain, _ = conversion_gain_db(model.read(folder, f"{twin}.raw", "tran"))
        lo = lo_amplitudes_mv(plot)
        rows.append((level, gain, model_gain, lo["i"], lo["q"]))
        figures += [(f"cg_lo_{tag(level)}_db", gain), (f"model_cg_lo_{tag(level)}_db", model_gain),
                    (f"lo_min_lo_{tag(level)}_mv", min(lo.values()))]
    write_csv(folder / "lo_power.csv", ["lo_dbm", "cg_db", "model_cg_db", "lo_i_mv", "lo_q_mv"], rows)
    figures.append(("model_error_max_db", max(abs(row[2] - row[1]) for row in rows)))
    report(folder, figures)


def rf_sweep(folder, env):
    names = []
    for rf in RF_FREQUENCIES:
        lo = (rf - IF) / 2
        name = f"mixer_rf_{round(rf / 1e6)}"
        # The test balun is tuned by its freq parameter, so it follows the LO and only the chip's band shows.
        names.append(write_variant(folder, "mixer", name, env,
                                   f"Impari datasheet: whole mixer on transistors, RF {rf / 1e9:g} GHz, "
                                   f"LO {lo / 1e9:g} GHz", [
                                       ("rf_drive dbm=-40", f"rf_drive dbm=-40 freq={rf:.9g}"),
                                       ("lo_drive dbm=0", f"lo_drive dbm=0 freq={lo:.9g}"),
                                       ("write mixer.raw", f"write {name}.raw"),
                                   ]))
    model.run_decks(folder, names, WORKERS)

    rows, figures = [], []
    for rf, name in zip(RF_FREQUENCIES, names):
        gain, _ = conversion_gain_db(model.read(folder, f"{name}.raw", "tran"), rf, IF)
        rows.append((rf / 1e9, (rf - IF) / 2e9, gain))
        figures.append((f"cg_rf_{round(rf / 1e6)}_db", gain))
    write_csv(folder / "rf_sweep.csv", ["rf_ghz", "lo_ghz", "cg_db"], rows)
    figures.append(("cg_min_db", min(row[2] for row in rows)))
    report(folder, figures)


def compression(folder, env):
    names = []
    for level in COMPRESSION_LEVELS:
        name = f"mixer_rf_{tag(level)}"
        names.append(write_variant(folder, "mixer", name, env,
                                   f"Impari datasheet: whole mixer on transistors, RF at {level} dBm", [
                                       ("rf_drive dbm=-40", f"rf_drive dbm={level}"),
                                       ("write mixer.raw", f"write {name}.raw"),
                                   ]))
    model.run_decks(folder, names, WORKERS)

    rows = []
    for level, name in zip(COMPRESSION_LEVELS, names):
        gain, amplitude = conversion_gain_db(model.read(folder, f"{name}.raw", "tran"))
        rows.append((level, gain, tones.dbm(amplitude, modelfit.LOAD_OHMS)))
    write_csv(folder / "compression.csv", ["pin_dbm", "cg_db", "output_dbm"], rows)
    levels, gains, _ = zip(*rows)
    p1db = compression_point(levels, gains)
    report(folder, [("cg_small_signal_db", gains[0]), ("p1db_in_dbm", p1db),
                    ("p1db_out_dbm", p1db + gains[0] - 1.0)])


def linearity(folder, env):
    # transistor runs: the fit's own, and the two-tone at its other levels
    others = {}
    for level in TRANSISTOR_LEVELS:
        if level != TWO_TONE_LEVEL:
            others[level] = write_variant(
                folder, "two_tone", f"two_tone_{tag(level)}", env,
                f"Impari datasheet: whole mixer on transistors, two tones 10 MHz apart at {level} dBm each", [
                    (f"rf_two_tone dbm={TWO_TONE_LEVEL}", f"rf_two_tone dbm={level}"),
                    ("write two_tone.raw", f"write two_tone_{tag(level)}.raw"),
                ])
    model.run_fit(folder, env, ["two_tone"], written=list(others.values()))

    # fit and card, as the model bench makes them
    model.write_card(folder, model.fit_blocks(folder))

    names = {}
    for level in MODEL_LEVELS:
        names[level] = write_variant(
            folder, "model_iip3", f"model_iip3_{tag(level)}", env,
            f"Impari datasheet: Verilog-A model, two tones 1 MHz apart at {level} dBm each", [
                (f"rf_two_tone dbm={MODEL_IIP3_LEVEL}", f"rf_two_tone dbm={level}"),
                ("write model_iip3.raw", f"write model_iip3_{tag(level)}.raw"),
            ])
    model.run_decks(folder, list(names.values()), WORKERS)

    window = dict(start=model.IIP3_START, stop=model.IIP3_STOP)
    model_rows = []
    for level, name in names.items():
        plot = model.read(folder, f"{name}.raw", "tran")
        model_rows.append(model.two_tone_point(plot, modelfit.IIP3_RF[0], modelfit.IIP3_IF, modelfit.IIP3_IM3, **window))
    write_csv(folder / "linearity_model.csv", ["pin_dbm", "output_dbm", "im3_dbm", "iip3_dbm"], model_rows)

    window = dict(start=model.TWO_TONE_START, stop=model.TWO_TONE_STOP)
    transistor_rows = []
    for level in TRANSISTOR_LEVELS:
        plot = model.read(folder, f"{others.get(level, 'two_tone')}.raw", "tran")
        transistor_rows.append(model.two_tone_point(plot, modelfit.TWO_TONE_RF[0], modelfit.TWO_TONE_IF,
                                              modelfit.TWO_TONE_IM3, **window))
    write_csv(folder / "linearity_transistor.csv", ["pin_dbm", "output_dbm", "im3_dbm", "iip3_dbm"],
              transistor_rows)

    # intercepts; the model's at -35 dBm, the level of the model bench
    pin, output, _, iip3 = model_rows[MODEL_LEVELS.index(MODEL_IIP3_LEVEL)]
    figures = [("model_iip3_dbm", iip3), ("model_oip3_dbm", output + iip3 - pin)]
    transistor = [row[3] for row in transistor_rows]
    figures += [(f"transistor_iip3_{tag(level)}_dbm", value) for level, value in zip(TRANSISTOR_LEVELS, transistor)]
    figures.append(("transistor_iip3_spread_db", max(transistor) - min(transistor)))
    report(folder, figures)


# Posts of the deck benches

def s11(folder):
    plot = model.read(folder, "s11.raw", "ac")
    frequencies = plot["frequency"].real
    s11_db = 20 * np.log10(np.abs(2 * plot["v(rf)"] - 1))
    write_csv(folder / "s11.csv", ["f_ghz", "s11_db"], zip(frequencies / 1e9, s11_db))
    center = 20 * math.log10(abs(2 * model.at(plot, "v(rf)", BAND_CENTER) - 1))
    report(folder, [("s11_max_db", float(s11_db.max())), ("s11_center_db", center)])


def if_response(folder):
    reference = abs(model.at(model.read(folder, "if_reference.raw", "ac"), "if_v", IF))
    if reference == 0:
        raise SweepError("no IF response at 20 MHz")
    plot = model.read(folder, "if_sweep.raw", "ac")
    frequencies = plot["frequency"].real
    response_db = 20 * np.log10(np.abs(plot["if_v"]) / reference)
    write_csv(folder / "if_response.csv", ["f_mhz", "response_db"], zip(frequencies / 1e6, response_db))

    inside = (frequencies >= PASSBAND[0]) & (frequencies <= PASSBAND[1])
    if not inside.any():
        raise SweepError("the sweep holds no point in the passband")
    figures = [("if_transimpedance_ohm", reference / 2), ("if_at_1mhz_db", float(response_db[0])),
               ("if_at_100mhz_db", float(response_db[-1])),
               ("passband_max_db", float(response_db[inside].max())),
               ("passband_min_db", float(response_db[inside].min()))]
    corner = upper_corner(frequencies, response_db, IF)
    if corner is None:
        print(f"# the response stays above -3 dB up to {frequencies[-1] / 1e6:g} MHz")
    else:
        figures.append(("if_3db_mhz", corner / 1e6))
    report(folder, figures)


COMMANDS = {"lo_power": lo_power, "rf_sweep": rf_sweep, "compression": compression, "linearity": linearity}
POSTS = {"s11": s11, "if_response": if_response}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=[*COMMANDS, *POSTS])
    args = parser.parse_args(argv)

    if args.sweep in POSTS:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SweepError("SIGNOFF_DIR is not set")
        POSTS[args.sweep](Path(folder))
        return
    env = model.environment()
    folder = Path(env["SIGNOFF_DIR"])
    model.prepare(folder, env)
    COMMANDS[args.sweep](folder, env)


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, modelfit.FitError, rawfile.RawError, tones.ToneError, KeyError, ValueError) as error:
        print(f"datasheet sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
