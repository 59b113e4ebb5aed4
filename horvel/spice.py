# ============================================================================
# spice.py          ngspice batch runs and waveform files
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# Lines that void a run. ngspice keeps going after many of these and exits 0.
FATAL_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"no such vector",
        r"could not find a valid modelname",
        r"unknown subckt",
        r"singular matrix",
        r"source stepping failed",
        r"transient solution failed",
        r"measure .* failed",
    )
]


def project_root():
    return Path(os.environ.get("HORVEL_ROOT", Path(__file__).resolve().parent.parent))


def run_deck(text, name, workdir):
    """Run one deck in batch mode; return the log text or raise SimulationError."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"

    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=workdir,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log.write_text(result.stdout)

    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        for pattern in FATAL_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"{deck}: {line.strip()} (see {log})")
    return result.stdout


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the requested column names (case-insensitive),
    plus 'time' or 'frequency' for the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: waveform file missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: waveform file has no data")

    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")

    table = {"scale": data[:, 0]}
    table[names[0]] = data[:, 0]
    for column in columns:
        key = column.lower()
        if key not in names:
            raise SimulationError(f"{path}: column {column} missing (has {', '.join(names)})")
        table[column] = data[:, names.index(key)]
    if np.any(np.diff(table["scale"]) < 0):
        raise SimulationError(f"{path}: scale is not monotonic")
    return table


def printed_values(log, names):
    """Values printed by ngspice as 'name = number' in a log."""
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not matches:
            raise SimulationError(f"value {name} missing from the simulator output")
        try:
            values[name] = float(matches[-1])
        except ValueError:
            raise SimulationError(f"value {name} unreadable: {matches[-1]}") from None
    return values
