"""Runs Magic in batch on a written script, one run folder per cell under build/."""

import re
import shutil
import subprocess
from pathlib import Path

from rombic import kit
from rombic.tcl import DONE

BAD_LINE = re.compile(r"^\s*(Error|Unrecognized|Unknown|Cannot|Bad|Invalid)\b|is not a valid", re.IGNORECASE)


class MagicError(RuntimeError):
    pass


def rcfile():
    return kit.path("libs.tech", "magic", "sky130A.magicrc")


def run(script_path, run_dir, timeout_count=600):
    """Run one Magic script in its own folder; fail on any Magic error line."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()),
               str(Path(script_path).resolve())]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=timeout_count)
    log = result.stdout + result.stderr
    (run_dir / "magic.log").write_text(log)

    # Magic exits 0 after most mistakes, so its messages and the closing mark are read instead
    bad = [line for line in log.splitlines() if BAD_LINE.search(line)]
    if result.returncode != 0 or bad:
        raise MagicError(f"Magic failed on {script_path}: " + "; ".join(bad[:5] or [f"exit {result.returncode}"]))
    if DONE not in log:
        raise MagicError(f"Magic stopped before the end of {script_path}")
    return log

