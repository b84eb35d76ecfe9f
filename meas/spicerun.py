"""Simulator set-up and batch ngspice runs for the command benches, which write their own decks."""

import os
import re
import subprocess
from pathlib import Path


class SpiceRunError(RuntimeError):
    pass


def kit_models():
    """The kit's compiled compact models."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise SpiceRunError(f"no compiled kit models in {kit}")
    return models


def write_spiceinit(folder, writer, root, osdi=()):
    """One thread, the kit's compact models and any of ours, and root on the include path."""
    lines = [f"* written by {writer}", "set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi '{path}'" for path in [*kit_models(), *osdi]]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, writer):
    """ngspice -b on NAME.sp in folder; the log goes to NAME.log. A failed run or an error line raises."""
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(f"* ngspice on {name}.sp, written by {writer}\n{log}")
    if result.returncode != 0:
        raise SpiceRunError(f"ngspice stopped on {name}.sp with exit code {result.returncode}")
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise SpiceRunError(f"ngspice error in {name}.sp: {errors[0].strip()}")
    return log
