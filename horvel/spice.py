# ============================================================================
# spice.py          ngspice sessions and waveform files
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
        r"no such command",
    )
]


def project_root():
    return Path(os.environ.get("HORVEL_ROOT", Path(__file__).resolve().parent.parent))


class Session:
    """One ngspice process in pipe mode that holds a deck and takes runs of commands.

    Every run writes its commands to NAME.cmd and what ngspice printed to
    NAME.log in the working folder. A run that fails closes the session.
    """

    def __init__(self, text, name, workdir):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.count = 0
        deck = self.workdir / f"{name}.sp"
        deck.write_text(text)

        # ngspice echoes every command through its line editor. On a dumb
        # terminal wider than any command, the echo is neither cut nor redrawn
        # with escapes. The editor also keeps a history file in HOME, so HOME
        # is the run folder.
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name],
            cwd=self.workdir,
            env=dict(os.environ, HOME=str(self.workdir), TERM="dumb", COLUMNS="10000"),
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.run([], name)

    @property
    def open(self):
        return self.process.poll() is None

    def run(self, commands, name):
        """Send commands and read up to their end marker; return the output or raise SimulationError."""
        if self.process.stdin.closed:
            raise SimulationError(f"{self.name}: the session is closed")
        self.count += 1
        marker = f"horvel_session_run_{self.count}_done"
        log = self.workdir / f"{name}.log"
        if commands:
            (self.workdir / f"{name}.cmd").write_text(f"* after {self.name}.sp\n" + "\n".join(commands) + "\n")

        # ngspice in pipe mode flushes at every prompt, so the marker line
        # comes after everything that the commands printed.
        output = []
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            output.append(line)
        else:
            log.write_text("".join(output))
            self.close()
            raise SimulationError(f"{log}: ngspice ended with {self.process.returncode} before the run finished")

        text = "".join(output)
        log.write_text(text)
        for line in output:
            for pattern in FATAL_PATTERNS:
                if pattern.search(line):
                    self.close()
                    raise SimulationError(f"{log}: {line.strip()}")
        return text

    def close(self):
        """Quit ngspice and wait for it to end."""
        try:
            if self.open:
                self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.process.stdout.close()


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
