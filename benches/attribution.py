"""Offset, IIP2 and LO-fundamental rejection of the mismatch bench with each block's mismatch switched off in turn.

Each case is a copy of the tree whose netlists give that block's devices mm_ok=0, run over the mismatch
bench's 8 samples at typical. signoff extracts the drawn core afresh for every run, so an edited copy can
only reach the core as its schematic, and every case, the reference too, runs with --schematic."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILT = ["xschem", "model", "extracted", "layout", "probes"]
SAMPLES = 8

# instance names per block; the core's quads share one subckt, so the one switched off gets a copy
CASES = {
    "reference": {},
    "top_quad": {"core": ["xqq"]},
    "core_rest": {"core": ["xmm", "xqi", "xload"]},
    "if_pair": {"ifamp": [r"XQ\d+_[pn]", r"XRE\d+_[pn]", r"XRSH_[pn]", r"XRSL\d_[pn]"]},
    "pmos_loads": {"ifamp": [r"XMP\d+_[pn]"]},
}

FIGURES = ["if_offset_mv", "core_offset_mv", "chain_offset_mv", "iip2_dbm", "rejection_db"]


class AttributionError(RuntimeError):
    pass


def switch_off(line):
    return line.rstrip("\n") + " mm_ok=0"


def switch_off_devices(netlist, patterns):
    """mm_ok=0 on every instance line whose name matches one of the patterns."""
    lines, count = [], 0
    for line in netlist.splitlines():
        name = line.split()[0] if line.strip() else ""
        if any(re.fullmatch(pattern, name) for pattern in patterns):
            line, count = switch_off(line), count + 1
        lines.append(line)
    if not count:
        raise AttributionError(f"no instance matches {patterns}")
    return "\n".join(lines) + "\n", count


def subckt(netlist, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends\b[^\n]*\n", netlist, re.M | re.S)
    if not match:
        raise AttributionError(f"no subckt {name}")
    return match.group(0)


def switch_off_instances(core, instances):
    """The core schematic with the subckts under the given instances copied with mm_ok=0 on every device."""
    body = subckt(core, "core")
    edited, copies, count = body, [], 0
    for instance in instances:
        match = re.search(rf"^{instance} .* (\w+)$", body, re.M)
        if not match:
            raise AttributionError(f"no instance {instance} in subckt core")
        cell = match.group(1)
        copy = subckt(core, cell).replace(f".subckt {cell} ", f".subckt {cell}_{instance} ", 1)
        copy, devices = switch_off_devices(copy, [r"X\S+"])
        copies.append(copy)
        count += devices
        edited = edited.replace(match.group(0), match.group(0)[: -len(cell)] + f"{cell}_{instance}", 1)
    return core.replace(body, "".join(copies) + edited), count


def prepare(case, folder):
    """A copy of the tree with the case's devices switched off; returns how many."""
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)
    for name in BUILT:
        shutil.copytree(ROOT / "build" / name, folder / "build" / name)
    (folder / ".venv").symlink_to(ROOT / ".venv")

    count = 0
    for cell, names in CASES[case].items():
        path = folder / "build" / "xschem" / f"{cell}.spice"
        if cell == "core":
            text, devices = switch_off_instances(path.read_text(), names)
        else:
            text, devices = switch_off_devices(path.read_text(), names)
        path.write_text(text)
        count += devices
    return count


def read_sample(post_log):
    """The mismatch bench's figures from one sample's post log."""
    if not post_log.is_file():
        raise AttributionError(f"{post_log} is missing")
    values = {}
    for line in post_log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values or not math.isfinite(values[name])]
    if missing:
        raise AttributionError(f"{post_log} lacks {', '.join(missing)}")
    return values


def summary(samples):
    """rms of the offsets, worst IIP2 and rejection over the samples."""
    if not samples:
        raise AttributionError("no samples")

    def rms(name):
        return math.sqrt(sum(sample[name] ** 2 for sample in samples) / len(samples))

    return {
        "if_offset_rms_mv": rms("if_offset_mv"),
        "if_offset_worst_mv": max(abs(sample["if_offset_mv"]) for sample in samples),
        "core_offset_rms_mv": rms("core_offset_mv"),
        "chain_offset_rms_mv": rms("chain_offset_mv"),
        "iip2_worst_dbm": min(sample["iip2_dbm"] for sample in samples),
        "rejection_worst_db": min(sample["rejection_db"] for sample in samples),
    }


def run_case(case, folder, jobs):
    devices = prepare(case, folder)
    command = ["signoff", "sim", "signoff/impari.toml", "mismatch", "--corner", "typical", "--schematic",
               "--samples", str(SAMPLES), "-j", str(jobs), "--out", "build/runs/attribution"]
    subprocess.run(command, cwd=folder, capture_output=True, text=True)
    runs = folder / "build" / "runs" / "attribution" / "spec" / "mismatch"
    samples = [read_sample(runs / f"typical_sample_{index}" / "post.log") for index in range(1, SAMPLES + 1)]
    return devices, summary(samples)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=8, help="mismatch samples run at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "attribution")
    parser.add_argument("cases", nargs="*", default=list(CASES))
    args = parser.parse_args(argv)

    columns = ["if_offset_rms_mv", "if_offset_worst_mv", "core_offset_rms_mv", "chain_offset_rms_mv",
               "iip2_worst_dbm", "rejection_worst_db"]
    print("| case | devices off | " + " | ".join(columns) + " |")
    print("|---" * (len(columns) + 2) + "|")
    for case in args.cases:
        if case not in CASES:
            raise AttributionError(f"unknown case {case}")
        devices, figures = run_case(case, args.out / case, args.jobs)
        print(f"| {case} | {devices} | " + " | ".join(f"{figures[name]:.2f}" for name in columns) + " |", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (AttributionError, subprocess.CalledProcessError, OSError) as error:
        print(f"attribution failed: {error}", file=sys.stderr)
        sys.exit(1)
