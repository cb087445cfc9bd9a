"""Runs ngspice in batch, one thread and one folder per run, and reads 'name = value' lines."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from rombic import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# the kit's own set-up (BSIM compatibility, no model check while loading), and one thread
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


def model_library():
    return kit.path("libs.tech", "combined", "sky130.lib.spice")


def header(corner="tt", temp=27, vdd=1.62, includes=(), models=True):
    lines = [f".lib {model_library()} {corner}"] if models else []
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n"


def with_header(deck_text, title, **options):
    """Put our own title, models and cells in front of a bench deck, dropping its title line."""
    body = deck_text.split("\n", 1)[1] if "\n" in deck_text else ""
    return f"* {title}\n" + header(**options) + body


def error_lines(log):
    """The lines of an ngspice log that mean the run went wrong."""
    return [line for line in log.splitlines()
            if line.lstrip().lower().startswith("error")
            or "fatal" in line.lower() or "could not find a valid modelname" in line
            or "unknown subckt" in line.lower() or "is not available" in line]


def run(deck_text, run_dir, timeout_count=600, init=SPICEINIT):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "deck.sp"
    deck.write_text(deck_text)

    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
    (run_dir / ".spiceinit").write_text(init)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=environment, timeout=timeout_count)
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    errors = error_lines(log)
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {run_dir}: " + "; ".join(errors[:5] or [f"exit {result.returncode}"]))
    return log


def figures(log, name):
    """Every value printed under name, in order; a missing or garbled value fails."""
    values = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) != name:
            continue
        text = match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{name} printed as {text!r}, which is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise SimulationError(f"{name} printed as {text!r}")
        values.append(value)
    if not values:
        raise SimulationError(f"the run printed no {name}")
    return values
