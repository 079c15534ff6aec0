# ==============================================================================
# icarus.py  Icarus Verilog runs with a strict log
# ==============================================================================

import re
import subprocess
from pathlib import Path

from . import ngspice


def complaints(text):
    # Icarus notes that sb_ctrl inherits the model's timescale; every other
    # warning, error or unsupported construct fails the run.
    return [line for line in text.splitlines()
            if re.search(r"(?i)\b(error|warning|sorry)\b", line) and "timescale" not in line.lower()]


def run(command, folder, name, timeout_s, failure):
    # failure is the caller's error class, so that each bench reports the run
    # as its own.
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, timeout=timeout_s,
                              check=False)
    except FileNotFoundError:
        raise failure(f"{command[0]} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise failure(f"{name} did not finish within {timeout_s} s") from None
    text = done.stdout.decode(errors="replace")
    notes = done.stderr.decode(errors="replace")
    Path(folder, f"{name}.log").write_text(text + ngspice.STDERR_RULE + notes)
    found = complaints(text + notes)
    if done.returncode != 0 or found:
        cause = found[0] if found else f"exit code {done.returncode}"
        raise failure(f"{name} failed: {cause}")
    return text
