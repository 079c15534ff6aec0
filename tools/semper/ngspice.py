# ==============================================================================
# ngspice.py  Batch ngspice runs and strict output readers
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Start-up file
# ------------------------------------------------------------------------------

OSDI_FOLDER = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def spiceinit_text():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set, so the kit's compiled models can't be found")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {Path(pdk_root, OSDI_FOLDER, name)}" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Failure lines
# ------------------------------------------------------------------------------

# ngspice often exits with 0 after a failed analysis, so the log decides.
FAILURE = re.compile(
    r"Error|ERROR|error:|Fatal|FATAL|[Tt]imestep too small|simulation\(s\) aborted|interrupted due to error"
    r"|Transient op started|could not be simulated|no such vector|no such command|Unable to open|is not a valid .* line"
    r"|^\s*Undefined parameter|Too (few|many) parameters for subcircuit")


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

STDERR_RULE = "\n* ---------------------------------- stderr ----------------------------------\n"


def run(deck, folder, name, timeout_s):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    # Under signoff the start-up file comes from SPICE_USERINIT_DIR. ngspice
    # reads one in the working folder first, so none may be left there.
    local_init = folder / ".spiceinit"
    if os.environ.get("SPICE_USERINIT_DIR"):
        if local_init.exists():
            raise SimulationError(f"{local_init} would hide the start-up file of SPICE_USERINIT_DIR")
    else:
        local_init.write_text(spiceinit_text())

    # stdout and stderr are kept apart, because a note on stderr can land in
    # the middle of a printed number when both share one pipe.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, timeout=timeout_s, check=False)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired as expired:
        log_path.write_bytes((expired.stdout or b"") + (expired.stderr or b""))
        raise SimulationError(f"ngspice did not finish {deck_path} within {timeout_s} s") from None
    text = done.stdout.decode(errors="replace")
    notes = done.stderr.decode(errors="replace")
    log_path.write_text(text + STDERR_RULE + notes)

    found = failures(text) + failures(notes)
    if done.returncode != 0 or found:
        cause = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck_path}: {cause}; see {log_path}")
    return text


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise SimulationError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{where}: {word} is not finite")
    return value


def read_values(text, names):
    found = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.IGNORECASE)
        lines = [match[1].strip() for match in map(pattern.match, text.splitlines()) if match]
        if not lines:
            raise SimulationError(f"no line '{name} = number' was printed")
        if len(lines) > 1:
            raise SimulationError(f"{name} was printed {len(lines)} times")
        words = lines[0].split()
        if len(words) != 1:
            raise SimulationError(f"{name}: can't read {lines[0]!r} as one number")
        found[name] = number(words[0], name)
    return found


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise SimulationError(f"{path} is empty")

    header = [word.lower() for word in rows[0]]
    wanted = [column.lower() for column in columns]
    if header != wanted:
        raise SimulationError(f"{path}: the columns are {' '.join(header)}, not {' '.join(wanted)}")
    if len(rows) < 2:
        raise SimulationError(f"{path} holds no data")

    data = np.empty((len(rows) - 1, len(columns)))
    for index, row in enumerate(rows[1:]):
        line = index + 2
        if len(row) != len(columns):
            raise SimulationError(f"{path}:{line}: {len(row)} values for {len(columns)} columns")
        data[index] = [number(word, f"{path}:{line}") for word in row]
    return {column: data[:, index] for index, column in enumerate(columns)}
