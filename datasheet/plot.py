"""Writes doc/datasheet/*.png, or the ones named, from the CSVs that make datasheet leaves in build/signoff/impari_datasheet.sim.*."""

import csv
import datetime
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc" / "datasheet"
CONFIG = "impari_datasheet"
CORNER = "typical"
SIZE, DPI = (6.4, 4.0), 100
GAIN, MATCH, MODEL, TRANSISTOR, DRIVE = "tab:blue", "tab:red", "tab:gray", "black", "tab:brown"


class PlotError(RuntimeError):
    pass


def folder(bench):
    path = RUNS / f"{CONFIG}.sim.{bench}" / "spec" / bench / CORNER
    if not path.is_dir():
        raise PlotError(f"no run of {bench} in {os.path.relpath(path, ROOT)}; make datasheet runs it")
    return path


def table(bench, name):
    path = folder(bench) / name
    if not path.is_file():
        raise PlotError(f"{os.path.relpath(path, ROOT)} is missing; the {bench} run failed or predates its script")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise PlotError(f"{os.path.relpath(path, ROOT)} holds no rows")
    try:
        return {key: [float(row[key]) for row in rows] for key in rows[0]}
    except ValueError as error:
        raise PlotError(f"{os.path.relpath(path, ROOT)}: {error}") from None


def figures(bench):
    path = folder(bench) / "figures.csv"
    if not path.is_file():
        raise PlotError(f"{os.path.relpath(path, ROOT)} is missing")
    with open(path, newline="") as stream:
        return {row["name"]: float(row["value"]) for row in csv.DictReader(stream)}


def conditions(bench):
    """Process, supply and temperature, as the run's own deck header gives them."""
    path = folder(bench) / "header.spice"
    if not path.is_file():
        path = folder(bench) / "run.sp"
    text = path.read_text() if path.is_file() else ""
    found = [re.search(pattern, text, re.M) for pattern in (r"cornerMOSlv\.lib mos_(\w+)", r"^\.param vdd=(\S+)",
                                                            r"^\.temp (\S+)")]
    if not all(found):
        raise PlotError(f"no corner in the deck header of the {bench} run")
    process, vdd, temp = (match.group(1) for match in found)
    return f"{process}, {vdd} V, {temp} C"


def run_label(*benches):
    stamps = [datetime.datetime.fromtimestamp((folder(bench) / "figures.csv").stat().st_mtime, datetime.timezone.utc)
              for bench in benches]
    names = ", ".join(f"{CONFIG}.sim.{bench}" for bench in benches)
    return f"{names}, {CORNER} ({conditions(benches[0])}), {max(stamps):%Y-%m-%d}"


def limits(values, span):
    """Axis limits around the values, at least span wide, so a flat curve is drawn flat."""
    low, high = min(values), max(values)
    margin = max(0.1 * (high - low), 0.5 * (span - (high - low)))
    return low - margin, high + margin


def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, name, label):
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.45")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.png"
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)} ({path.stat().st_size // 1024} kB)")


def lo_power():
    data = table("lo_power", "lo_power.csv")
    figure, axes = new_figure()
    axes.plot(data["lo_dbm"], data["model_cg_db"], "-", color=MODEL, label="model, fitted from the block runs")
    axes.plot(data["lo_dbm"], data["cg_db"], "o", color=GAIN, label="transistors")
    axes.set_xlabel("LO power available from the 50 Ohm generator (dBm)")
    axes.set_ylabel("Conversion gain (dB)", color=GAIN)
    axes.legend(fontsize=7, loc="lower right")

    # the smaller of the two quads' differential LO peaks
    drive = axes.twinx()
    lowest = [min(pair) for pair in zip(data["lo_i_mv"], data["lo_q_mv"])]
    drive.plot(data["lo_dbm"], lowest, "s--", color=DRIVE, markersize=4, linewidth=0.8)
    drive.set_ylabel("LO peak at the quad bases (mV)", color=DRIVE)
    axes.set_title("Conversion gain against LO power, RF 5.22 GHz at -40 dBm")
    save(figure, "lo_power", run_label("lo_power"))


def rf_sweep():
    gain = table("rf_sweep", "rf_sweep.csv")
    match = table("s11", "s11.csv")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for axes in (upper, lower):
        axes.grid(True, color="0.85", linewidth=0.6)

    upper.plot(gain["rf_ghz"], gain["cg_db"], "o-", color=GAIN)
    upper.set_ylim(*limits(gain["cg_db"], 4))
    upper.set_ylabel("Conversion gain (dB)")
    upper.set_title("Conversion gain and S11 over the band, IF 20 MHz")

    lower.plot(match["f_ghz"], match["s11_db"], "-", color=MATCH)
    lower.set_ylim(min(-30, min(match["s11_db"]) - 2), 0)
    lower.set_ylabel("S11 (dB)")
    lower.set_xlabel("RF frequency (GHz), LO at (RF - 20 MHz) / 2")
    save(figure, "rf_sweep", run_label("rf_sweep", "s11"))


def if_response():
    data = table("if_response", "if_response.csv")
    found = figures("if_response")
    figure, axes = new_figure()
    axes.semilogx(data["f_mhz"], data["response_db"], "-", color=GAIN)
    axes.axvline(20, color="0.6", linewidth=0.8, linestyle=":")
    axes.axvspan(10, 30, color="0.92", zorder=0)
    axes.annotate(f"channel 10 to 30 MHz: {found['passband_min_db']:+.2f} to {found['passband_max_db']:+.2f} dB",
                  (10, found["passband_max_db"]), xytext=(2, 8), textcoords="offset points", fontsize=8)
    if "if_3db_mhz" in found:
        corner = found["if_3db_mhz"]
        axes.plot([corner], [-3], "o", color=MATCH)
        axes.annotate(f"-3 dB at {corner:.1f} MHz", (corner, -3), xytext=(-12, -14),
                      textcoords="offset points", ha="right", fontsize=8)
    ticks = [1, 2, 5, 10, 20, 50, 100]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("Response against 20 MHz (dB)")
    axes.set_title("IF response of the load and IF amplifier into 2k || 1p, LO held")
    save(figure, "if_response", run_label("if_response"))


def compression():
    data = table("compression", "compression.csv")
    found = figures("compression")
    p1db = found["p1db_in_dbm"]
    figure, axes = new_figure()
    axes.plot(data["pin_dbm"], data["cg_db"], "o-", color=GAIN)
    axes.axhline(found["cg_small_signal_db"] - 1, color="0.6", linewidth=0.8, linestyle=":")
    axes.plot([p1db], [found["cg_small_signal_db"] - 1], "o", color=MATCH)
    axes.annotate(f"input P1dB {p1db:.1f} dBm", (p1db, found["cg_small_signal_db"] - 1), xytext=(-8, -14),
                  textcoords="offset points", ha="right", fontsize=8)
    axes.set_xlabel("Available RF power at 5.22 GHz (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Gain compression, one tone, transistors")
    save(figure, "compression", run_label("compression"))


def linearity():
    fitted = table("linearity", "linearity_model.csv")
    points = table("linearity", "linearity_transistor.csv")
    found = figures("linearity")
    iip3, oip3 = found["model_iip3_dbm"], found["model_oip3_dbm"]
    figure, axes = new_figure()

    axes.plot(fitted["pin_dbm"], fitted["output_dbm"], "-", color=GAIN, label="output per tone, model (IF 20, 21 MHz)")
    axes.plot(fitted["pin_dbm"], fitted["im3_dbm"], "-", color=MATCH, label="IM3, model (19, 22 MHz)")
    axes.plot(points["pin_dbm"], points["output_dbm"], "o", color=GAIN, markeredgecolor=TRANSISTOR,
              label="output per tone, transistors (30, 40 MHz)")
    axes.plot(points["pin_dbm"], points["im3_dbm"], "s", color=MATCH, markeredgecolor=TRANSISTOR,
              label="IM3, transistors (20, 50 MHz)")

    # 1:1 and 3:1 lines through the model's intercept
    span = [min(fitted["pin_dbm"]), iip3 + 3]
    axes.plot(span, [oip3 + pin - iip3 for pin in span], "--", color=GAIN, linewidth=0.8)
    axes.plot(span, [oip3 + 3 * (pin - iip3) for pin in span], "--", color=MATCH, linewidth=0.8)
    axes.plot([iip3], [oip3], "o", color=TRANSISTOR, markersize=4)
    axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, oip3), xytext=(-8, 6), textcoords="offset points",
                  ha="right", fontsize=8)

    axes.set_ylim(min(fitted["im3_dbm"]) - 5, oip3 + 15)
    axes.set_xlabel("Available input power per tone (dBm)")
    axes.set_ylabel("Power into the 2k load (dBm)")
    axes.set_title("Two-tone output and IM3")
    axes.legend(fontsize=7, loc="lower right")
    save(figure, "linearity", run_label("linearity"))


PLOTS = {"lo_power": lo_power, "rf_sweep": rf_sweep, "if_response": if_response,
         "compression": compression, "linearity": linearity}


def main(argv=None):
    names = sys.argv[1:] if argv is None else argv
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise PlotError(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    for name in names or PLOTS:
        PLOTS[name]()


if __name__ == "__main__":
    try:
        main()
    except (PlotError, KeyError) as error:
        print(f"datasheet plot failed: {error}", file=sys.stderr)
        sys.exit(1)
